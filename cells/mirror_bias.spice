* Bias cell mirror: NMOS cascode, the reference, four taps of 48 um2 each and the loop's own column E
.subckt mirror_bias R A B C D E VC SRC BULK
XR1 nR R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XR2 nR R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XR3 nR R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XR4 nR R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XA1 nA R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XA2 nA R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XA3 nA R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XA4 nA R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XB1 nB R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XB2 nB R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XB3 nB R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XB4 nB R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XC1 nC R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XC2 nC R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XC3 nC R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XC4 nC R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XD1 nD R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XD2 nD R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XD3 nD R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XD4 nD R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XE1 nE R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XE2 nE R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XE3 nE R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XE4 nE R SRC BULK sg13_lv_nmos w=4u l=3u ng=2 m=1
XCR1 R VC nR BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCR2 R VC nR BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCR3 R VC nR BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCR4 R VC nR BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCA1 A VC nA BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCA2 A VC nA BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCA3 A VC nA BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCA4 A VC nA BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCB1 B VC nB BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCB2 B VC nB BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCB3 B VC nB BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCB4 B VC nB BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCC1 C VC nC BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCC2 C VC nC BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCC3 C VC nC BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCC4 C VC nC BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCD1 D VC nD BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCD2 D VC nD BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCD3 D VC nD BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCD4 D VC nD BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCE1 E VC nE BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCE2 E VC nE BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCE3 E VC nE BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XCE4 E VC nE BULK sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XDUM1 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUM2 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUM3 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUM4 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUM5 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUM6 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUM7 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUM8 SRC SRC SRC BULK sg13_lv_nmos w=2u l=3u ng=1 m=1
XDUMR1 nR nR nR BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMR2 nR nR nR BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMA1 nA nA nA BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMA2 nA nA nA BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMB1 nB nB nB BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMB2 nB nB nB BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMC1 nC nC nC BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMC2 nC nC nC BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMD1 nD nD nD BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUMD2 nD nD nD BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUME1 nE nE nE BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XDUME2 nE nE nE BULK sg13_lv_nmos w=2u l=0.3u ng=1 m=1
.ends
