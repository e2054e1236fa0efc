PD12T half-select disturbance of three rows of pairs during two writes

* ======================================================================
* halfsel.sp   row and column half-selected cells during two writes
* ======================================================================

* Three rows of one pair each, columns 0 and 1 of the pair. Each row has
* its own WWL and its own X with its write foot (MD and MXU in the
* pair). The column lines WLA and WLB and the read lines RBL and RWLB run
* down the column. RWL is low in every row, so MR1 is off and the read
* lines do not reach the latch; they stay at the hold levels of the
* operation table.
XR0 rbl0 rwlb wla0 wlb0 rbl1 rwlb wla1 wlb1 0 wwl0 x0 q00 qb00 q01 qb01 vdd vss pd12t_pair
XR1 rbl0 rwlb wla0 wlb0 rbl1 rwlb wla1 wlb1 0 wwl1 x1 q10 qb10 q11 qb11 vdd vss pd12t_pair
XR2 rbl0 rwlb wla0 wlb0 rbl1 rwlb wla1 wlb1 0 wwl2 x2 q20 qb20 q21 qb21 vdd vss pd12t_pair

.param t0     = 1n
.param tedge  = 50p
.param lead   = 0.5n
.param lag    = 0
.param pol    = 0
.param narrow = 0

* The column lines take the window of the wm bench: each edge may come
* up to lead before and lag after the matching WWL edge. The wide pulse
* rises lead early and falls lag late, the narrow one rises lag late and
* falls lead early.
.param s_rise = {narrow*lag - (1 - narrow)*lead}
.param s_fall = {(1 - narrow)*lag - narrow*lead}
.param c_wide = {t_wp + s_fall - s_rise - tedge}

.csparam bench_t0    = {t0}
.csparam bench_t_cyc = {t_cyc}
.csparam bench_t_res = {t_res}
.csparam bench_first = {t0 - lead - tedge}

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VRBL0 rbl0 0 {vdd}
VRBL1 rbl1 0 {vdd}
VRWLB rwlb 0 {vdd}

* Cycle 1 at t0 writes row 0, column 1: the pair mate of the victim in
* row 0, column 0, whose X falls to 0 V with it. Cycle 2, one t_cyc
* later, writes row 2, column 0, and its column line opens row 0,
* column 0 while X of row 0 is still recharging (4.5 ns after WWL fell,
* with the 0.5 ns lead). pol = 0 writes 0 through WLA, pol = 1 writes 1
* through WLB.
VWWL0 wwl0 0 PULSE(0 {vdd} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})
VWWL1 wwl1 0 0
VWWL2 wwl2 0 PULSE(0 {vdd} {t0 + t_cyc - tedge/2} {tedge} {tedge} {t_wp - tedge})
VWLA1 wla1 0 PULSE(0 {vdd*(1 - pol)} {t0 + s_rise - tedge/2} {tedge} {tedge} {c_wide})
VWLB1 wlb1 0 PULSE(0 {vdd*pol} {t0 + s_rise - tedge/2} {tedge} {tedge} {c_wide})
VWLA0 wla0 0 PULSE(0 {vdd*(1 - pol)} {t0 + t_cyc + s_rise - tedge/2} {tedge} {tedge} {c_wide})
VWLB0 wlb0 0 PULSE(0 {vdd*pol} {t0 + t_cyc + s_rise - tedge/2} {tedge} {tedge} {c_wide})

* Data, with "on" the node that the column line opens (Q for pol = 0,
* QB for pol = 1). The written cells (row 0 column 1, row 2 column 0)
* hold the old data, a 1 on. Row 0 column 0 holds a 1 on and row 1
* column 0 a 0 on, so that cycle 2 opens a stored 1 onto the recharging
* X and a stored 0 onto an X at the rail. Row 1 column 1 (1 on) and
* row 2 column 1 (0 on) are opened by cycle 1 with their X at the rail,
* and row 2 column 1 is the row half-selected mate in cycle 2.
.ic v(q00)={vdd*(1 - pol)} v(qb00)={vdd*pol} v(q01)={vdd*(1 - pol)} v(qb01)={vdd*pol}
+ v(q10)={vdd*pol} v(qb10)={vdd*(1 - pol)} v(q11)={vdd*(1 - pol)} v(qb11)={vdd*pol}
+ v(q20)={vdd*(1 - pol)} v(qb20)={vdd*pol} v(q21)={vdd*pol} v(qb21)={vdd*(1 - pol)}
+ v(x0)={vdd} v(x1)={vdd} v(x2)={vdd}
.nodeset v(q00)={vdd*(1 - pol)} v(qb00)={vdd*pol} v(q01)={vdd*(1 - pol)} v(qb01)={vdd*pol}
+ v(q10)={vdd*pol} v(qb10)={vdd*(1 - pol)} v(q11)={vdd*(1 - pol)} v(qb11)={vdd*pol}
+ v(q20)={vdd*(1 - pol)} v(qb20)={vdd*pol} v(q21)={vdd*pol} v(qb21)={vdd*(1 - pol)}

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
* ngspice lowercases the value of set, which breaks a project path with
* capitals, so the paths are kept by setcs
setcs bench_dir = "$ROOT/benches"
setcs root = "$ROOT"
source $bench_dir/halfsel.ngs
.endc

.end
