* wm_weak_mxu_oo.sp   write 0 against two other-data rewrites, by hand

* The written cell is column 0 of the pair and holds a 1 in Q. WWL is at
* 0.9 V from 1 ns to 6 ns, WLA0 rises 0.5 ns before it and falls with it,
* and writes to two other rows of column 0 pulse WLB0 at 10 ns and 20 ns
* with the same window. Every edge is 50 ps. The test puts the library,
* corner, rail and netlists of the case ahead of this text.
XP rbl0 rwlb wla0 wlb0 rbl1 rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd vss pd12t_pair

VDD   vdd  0 0.9
VSS   vss  0 0
VRBL0 rbl0 0 0
VRBL1 rbl1 0 0.9
VRWLB rwlb 0 0.9

VWWL  wwl  0 PWL(0 0 0.975n 0 1.025n 0.9 5.975n 0.9 6.025n 0)
VWLA  wla0 0 PWL(0 0 0.475n 0 0.525n 0.9 5.975n 0.9 6.025n 0)
VWLB  wlb0 0 PWL(0 0 10.475n 0 10.525n 0.9 15.975n 0.9 16.025n 0
+                20.475n 0 20.525n 0.9 25.975n 0.9 26.025n 0)

.ic v(q0)=0.9 v(qb0)=0 v(q1)=0.9 v(qb1)=0 v(x)=0.9
.nodeset v(q0)=0.9 v(qb0)=0 v(q1)=0.9 v(qb1)=0

.control
set num_threads=1
set numdgt=10
tran 10p 31n 0 20p

* QB - Q at t_res (26 ns) and at its least until 31 ns, against 0.72 V
let newdiff = v(qb0) - v(q0)
meas tran at_res find newdiff at=26n
meas tran least min newdiff from=26n to=31n
let decision = least - 0.72
echo "hand_newdiff_at_t_res = $&at_res"
echo "hand_write_decision = $&decision"
.endc
.end
