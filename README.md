# tomecells

A Magic Tcl library of analog layout primitives for IHP SG13G2 at 1.2 V: guard ring, differential
pair, cascode mirror array, MOSCAP array and rppd ladder. It is proved on the opamp-less, fully
differential 1.5-bit charge-pump pipeline stage of *Studies on OPAMP-Less Pipelined Analog to Digital
Converter for Deep Submicron Technologies* (Singh, 2016) and its rppd constant-gm bias cell.

Each primitive is a Tcl proc in namespace `tomecells` that takes a cell name and a dict, checks the
dict, and writes one Magic cell; a bad dict raises an error that names the key and the rule and
writes nothing:

    tomecells::diff_pair pair_n_1d {device sg13_lv_nmos w 2.0 l 0.5 fingers 2 units 2 pattern ABBA dummies 2}
    tomecells::guard_ring ring {type ptap inner {0 0 4 3} width 0.5 net VSS}

Built so far: `guard_ring` and `diff_pair`. The cells are in `cells/`, a dict file and a
hand-written netlist each; `signoff/pending` lists every primitive, block, check, fault and view
not built yet.

## Use

    make          # build every cell: cells/NAME.dict -> build/mag/NAME.mag -> build/gds/NAME.gds
    make test     # the own tests, then the sign-off, then the open rows of signoff/pending

Needs Magic, KLayout and ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool
`signoff`. `make test` runs `signoff run signoff/tomecells.toml`: it checks each cell in the kit's
DRC deck, matches it against its netlist (LVS) and extracts it, and judges the specification
`signoff/tomecells.limits.toml`. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means all that failed is on `signoff/pending`. CI (`.ci/run`) passes on PASS or OPEN.

## Layout

    tomecells/   the Tcl library: common.tcl, one file a primitive, build_cell.tcl
    cells/       NAME.dict and the hand-written NAME.spice of each cell
    tests/       tests of the library (dicts.tcl: bad dicts, design review DR-13)
    signoff/     tomecells.toml, the locked tomecells.limits.toml, pending
    docs/        review table of the design review
