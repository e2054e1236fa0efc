PD12T column half-select plateau of a stored 0 in the pair

* ======================================================================
* plateau.sp   column half-select plateau of a stored 0
* ======================================================================

* XP column 0 holds a 0 and is opened by WLA0 with WWL low, as a write
* to another row of the column does. QB0 is forced to the rail, so that
* MNL sinks what MAL brings from X while MXU holds X. Column 1 holds a 1
* with its column lines low.
XP rbl0 rwlb wla0 0 rbl1 rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd vss pd12t_pair

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VRBL0 rbl0 0 {vdd}
VRBL1 rbl1 0 {vdd}
VRWLB rwlb 0 {vdd}
VWWL  wwl  0 0
VWLA  wla0 0 {vdd}
VQB   qb0  0 {vdd}

.nodeset v(q0)=0 v(x)={vdd} v(q1)={vdd} v(qb1)=0

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=6

op
let plateau_mv = 1000*v(q0)
let x_plateau  = v(x)

echo "plateau_mv = $&plateau_mv"
echo "x_plateau = $&x_plateau"
.endc

.end
