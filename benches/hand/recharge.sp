PD12T recharge of X by the write foot after a write 0

* ======================================================================
* recharge.sp   X recharge time of the pair after a write 0
* ======================================================================

* XP column 0 is written to 0 from a stored 1 by one WWL pulse at the
* full level, and column 1 holds a 1. MXU brings X back to the rail
* once WWL has fallen.
XP rbl0 rwlb wla0 0 rbl1 rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd vss pd12t_pair

.param t0    = 1n
.param tedge = 50p

.csparam bench_t0    = {t0}
.csparam bench_t_cyc = {t_cyc}
.csparam bench_t_res = {t_res}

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

.ic v(q0)={vdd} v(qb0)=0 v(x)={vdd} v(q1)={vdd} v(qb1)=0
.nodeset v(q0)={vdd} v(qb0)=0 v(q1)={vdd} v(qb1)=0

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=6

let vdd   = @vdd[dc]
let half  = vdd/2
let near  = vdd - 0.05
let t_end = bench_t0 + bench_t_cyc + bench_t_res
set half  = "$&half"
set near  = "$&near"
set t_end = "$&t_end"

tran 1p $t_end 0 1p

* meas prints its own result lines, which would read as figures, so
* they are sent to /dev/null
meas tran t_fall when v(wwl)=$half fall=1 > /dev/null
meas tran x_start find v(x) at=t_fall > /dev/null
meas tran t_near when v(x)=$near rise=1 td=t_fall > /dev/null
if length(t_near) eq 0
  echo "error: X stays below $near V after WWL falls"
  quit 1
end
let t_recharge_ns = 1e9*(t_near - t_fall)

echo "t_recharge_ns = $&t_recharge_ns"
echo "x_start = $&x_start"
.endc

.end
