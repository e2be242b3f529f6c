* PMOS cascode mirror, two outputs of two units
.subckt mirror_p_casc R A B VC SRC BULK
XR1 nR R SRC BULK sg13_lv_pmos w=2u l=1u ng=2 m=1
XR2 nR R SRC BULK sg13_lv_pmos w=2u l=1u ng=2 m=1
XA1 nA R SRC BULK sg13_lv_pmos w=2u l=1u ng=2 m=1
XA2 nA R SRC BULK sg13_lv_pmos w=2u l=1u ng=2 m=1
XB1 nB R SRC BULK sg13_lv_pmos w=2u l=1u ng=2 m=1
XB2 nB R SRC BULK sg13_lv_pmos w=2u l=1u ng=2 m=1
XCR1 R VC nR BULK sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XCR2 R VC nR BULK sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XCA1 A VC nA BULK sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XCA2 A VC nA BULK sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XCB1 B VC nB BULK sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XCB2 B VC nB BULK sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XDUM1 SRC SRC SRC BULK sg13_lv_pmos w=1u l=1u ng=1 m=1
XDUM2 SRC SRC SRC BULK sg13_lv_pmos w=1u l=1u ng=1 m=1
XDUMR1 nR nR nR BULK sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDUMR2 nR nR nR BULK sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDUMA1 nA nA nA BULK sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDUMA2 nA nA nA BULK sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDUMB1 nB nB nB BULK sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDUMB2 nB nB nB BULK sg13_lv_pmos w=1u l=0.5u ng=1 m=1
.ends
