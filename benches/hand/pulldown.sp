PD12T write pull-down time of the pair against the right inverter trip

* ======================================================================
* pulldown.sp   write 0 pull-down time of the pair
* ======================================================================

* XP column 0 is written to 0 from a stored 1. XT is held at the write
* bias with its Q0 forced, for the trip of the right inverter.
XP rbl0 rwlb wla0 0 rbl1 rwlb 0 0 0 wwl x  q0 qb0 q1  qb1  vdd vss pd12t_pair
XT rbl0 rwlb vdd  0 rbl1 rwlb 0 0 0 vdd xt qt qbt qt1 qbt1 vdd vss pd12t_pair

.param t0    = 1n
.param tedge = 50p

.csparam bench_t0   = {t0}
.csparam bench_t_wp = {t_wp}

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VRBL0 rbl0 0 0
VRBL1 rbl1 0 {vdd}
VRWLB rwlb 0 {vdd}
VWWL  wwl  0 PULSE(0 {vdd} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})
VWLA  wla0 0 PULSE(0 {vdd} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})
VQT   qt   0 0

.ic v(q0)={vdd} v(qb0)=0 v(x)={vdd} v(q1)={vdd} v(qb1)=0
.nodeset v(q0)={vdd} v(qb0)=0 v(q1)={vdd} v(qb1)=0 v(qt1)={vdd} v(qbt1)=0

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=6

let vdd  = @vdd[dc]
let half = vdd/2
let t_end = bench_t0 + bench_t_wp
set vdd   = "$&vdd"
set half  = "$&half"
set t_end = "$&t_end"

* trip of the right inverter
* A failed meas leaves its vector as it was, so each one is preset to
* an impossible value and checked.
dc vqt 0 $vdd 1m
let v_trip = -1
meas dc v_trip when v(qbt)=v(qt)
if v_trip lt 0
  echo "error: the right inverter has no trip point between 0 V and $vdd V"
  quit 1
end
set v_trip = "$&v_trip"

* Q0 must cross the trip before WWL falls, or the pull-down has failed
tran 1p $t_end 0 1p
let t_pull = -1
meas tran t_pull trig v(wwl) val=$half rise=1 targ v(q0) val=$v_trip fall=1
if t_pull lt 0
  echo "error: Q0 stays above the trip ($v_trip V) while WWL is high"
  quit 1
end
let t_pull_ns = 1e9*t_pull

echo "v_trip = $v_trip"
echo "t_pull_ns = $&t_pull_ns"
.endc

.end
