PD12T hold and read butterflies of the bitcell

* ======================================================================
* snm.sp   hold and read butterflies of the bitcell
* ======================================================================

* Each butterfly opens the loop with two instances. The left one has QB
* forced and Q recorded, the right one Q forced and QB recorded. Under
* mismatch the two halves come from two cells, which draws the same
* distribution as the two inverters of one cell.
XHL rbl rwl_h rwlb_h 0 0 0 x ql_h  vf    vdd 0 pd12t
XHR rbl rwl_h rwlb_h 0 0 0 x vf    qbr_h vdd 0 pd12t
XRL rbl rwl_r rwlb_r 0 0 0 x ql_r  vf    vdd 0 pd12t
XRR rbl rwl_r rwlb_r 0 0 0 x vf    qbr_r vdd 0 pd12t

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

* hold and read levels, RBL precharged and X at the rail
VDD    vdd    0 {vdd}
VRBL   rbl    0 {vdd}
VX     x      0 {vdd}
VRWLH  rwl_h  0 0
VRWLBH rwlb_h 0 {vdd}
VRWLR  rwl_r  0 {vdd}
VRWLBR rwlb_r 0 0

* The sweep runs 50 mV past both rails, so that the crossings at the
* stored levels lie inside it and a monostable cell can be told apart.
VF     vf     0 0

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.control
* ngspice lowercases the value of set, which breaks a project path with
* capitals, so the paths are kept by setcs
setcs bench_dir = "$ROOT/benches"
setcs root = "$ROOT"
source $bench_dir/snm.ngs
.endc

.end
