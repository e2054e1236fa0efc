PD12T hold current of the pair, four data patterns

* ======================================================================
* leak.sp   hold current of the pair per cell
* ======================================================================

* One pair per data pattern, named after (Q0, Q1). Every line has its
* own source, so that the current of each can be read. X is held by the
* write foot, and nothing else is placed on the storage nodes.
XP00 rbl0_00 rwlb0_00 wla0_00 wlb0_00 rbl1_00 rwlb1_00 wla1_00 wlb1_00 rwl_00 wwl_00 x_00 q0_00 qb0_00 q1_00 qb1_00 vdd_00 vss_00 pd12t_pair
XP01 rbl0_01 rwlb0_01 wla0_01 wlb0_01 rbl1_01 rwlb1_01 wla1_01 wlb1_01 rwl_01 wwl_01 x_01 q0_01 qb0_01 q1_01 qb1_01 vdd_01 vss_01 pd12t_pair
XP10 rbl0_10 rwlb0_10 wla0_10 wlb0_10 rbl1_10 rwlb1_10 wla1_10 wlb1_10 rwl_10 wwl_10 x_10 q0_10 qb0_10 q1_10 qb1_10 vdd_10 vss_10 pd12t_pair
XP11 rbl0_11 rwlb0_11 wla0_11 wlb0_11 rbl1_11 rwlb1_11 wla1_11 wlb1_11 rwl_11 wwl_11 x_11 q0_11 qb0_11 q1_11 qb1_11 vdd_11 vss_11 pd12t_pair

* ----------------------------------------------------------------------
* Hold bias
* ----------------------------------------------------------------------

* rail
VDD_00    vdd_00    0 {vdd}
VRBL0_00  rbl0_00   0 {vdd}
VRBL1_00  rbl1_00   0 {vdd}
VRWLB0_00 rwlb0_00  0 {vdd}
VRWLB1_00 rwlb1_00  0 {vdd}
VDD_01    vdd_01    0 {vdd}
VRBL0_01  rbl0_01   0 {vdd}
VRBL1_01  rbl1_01   0 {vdd}
VRWLB0_01 rwlb0_01  0 {vdd}
VRWLB1_01 rwlb1_01  0 {vdd}
VDD_10    vdd_10    0 {vdd}
VRBL0_10  rbl0_10   0 {vdd}
VRBL1_10  rbl1_10   0 {vdd}
VRWLB0_10 rwlb0_10  0 {vdd}
VRWLB1_10 rwlb1_10  0 {vdd}
VDD_11    vdd_11    0 {vdd}
VRBL0_11  rbl0_11   0 {vdd}
VRBL1_11  rbl1_11   0 {vdd}
VRWLB0_11 rwlb0_11  0 {vdd}
VRWLB1_11 rwlb1_11  0 {vdd}

* ground and word lines
VSS_00    vss_00    0 0
VWLA0_00  wla0_00   0 0
VWLB0_00  wlb0_00   0 0
VWLA1_00  wla1_00   0 0
VWLB1_00  wlb1_00   0 0
VRWL_00   rwl_00    0 0
VWWL_00   wwl_00    0 0
VSS_01    vss_01    0 0
VWLA0_01  wla0_01   0 0
VWLB0_01  wlb0_01   0 0
VWLA1_01  wla1_01   0 0
VWLB1_01  wlb1_01   0 0
VRWL_01   rwl_01    0 0
VWWL_01   wwl_01    0 0
VSS_10    vss_10    0 0
VWLA0_10  wla0_10   0 0
VWLB0_10  wlb0_10   0 0
VWLA1_10  wla1_10   0 0
VWLB1_10  wlb1_10   0 0
VRWL_10   rwl_10    0 0
VWWL_10   wwl_10    0 0
VSS_11    vss_11    0 0
VWLA0_11  wla0_11   0 0
VWLB0_11  wlb0_11   0 0
VWLA1_11  wla1_11   0 0
VWLB1_11  wlb1_11   0 0
VRWL_11   rwl_11    0 0
VWWL_11   wwl_11    0 0

* data
.nodeset v(q0_00)=0     v(qb0_00)={vdd} v(q1_00)=0     v(qb1_00)={vdd}
.nodeset v(q0_01)=0     v(qb0_01)={vdd} v(q1_01)={vdd} v(qb1_01)=0
.nodeset v(q0_10)={vdd} v(qb0_10)=0     v(q1_10)=0     v(qb1_10)={vdd}
.nodeset v(q0_11)={vdd} v(qb0_11)=0     v(q1_11)={vdd} v(qb1_11)=0

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.control
* ngspice lowercases the value of set, which breaks a project path with
* capitals, so the paths are kept by setcs
setcs bench_dir = "$ROOT/benches"
setcs root = "$ROOT"
source $bench_dir/leak.ngs
.endc

.end
