PD12T write 0 regeneration of the pair under later column writes

* ======================================================================
* regen.sp   write 0 regeneration time of the pair
* ======================================================================

* XP column 0 is written to 0 from a stored 1 at the full WWL level, and
* column 1 holds a 1. WLA0 pulses again every t_cyc with WWL low, as the
* writes to other rows of the same column do, until t_res after the
* WWL pulse has ended.
XP rbl0 rwlb wla0 0 rbl1 rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd vss pd12t_pair

.param t0     = 1n
.param tedge  = 50p
.param pulses = {ceil((t_wp + t_res)/t_cyc)}

.csparam bench_t0    = {t0}
.csparam bench_t_wp  = {t_wp}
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
VWLA  wla0 0 PULSE(0 {vdd} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge} {t_cyc} {pulses})

.ic v(q0)={vdd} v(qb0)=0 v(x)={vdd} v(q1)={vdd} v(qb1)=0
.nodeset v(q0)={vdd} v(qb0)=0 v(q1)={vdd} v(qb1)=0

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=6

let vdd    = @vdd[dc]
let half   = vdd/2
let done   = 0.8*vdd
let t_mid  = bench_t0 + bench_t_wp/2
let t_end  = bench_t0 + bench_t_wp + bench_t_res
set half   = "$&half"
set done   = "$&done"
set t_mid  = "$&t_mid"
set t_end  = "$&t_end"

tran 1p $t_end 0 1p

* meas prints its own result lines, which would read as figures, so
* they are sent to /dev/null
meas tran t_rise when v(wwl)=$half rise=1 > /dev/null
meas tran t_fall when v(wwl)=$half fall=1 > /dev/null
meas tran qb_at_fall find v(qb0) at=t_fall > /dev/null
meas tran q_at_fall find v(q0) at=t_fall > /dev/null
meas tran qb_kick min v(qb0) from=t_rise to=t_fall > /dev/null
meas tran x_low find v(x) at=$t_mid > /dev/null
let qb_rise = qb_at_fall - qb_kick

* latch state at the end of the run
let newdiff = v(qb0) - v(q0)
let final   = newdiff[length(newdiff) - 1]
echo "final_difference = $&final"
echo "qb_at_fall = $&qb_at_fall"
echo "q_at_fall = $&q_at_fall"
echo "qb_rise = $&qb_rise"
echo "x_low = $&x_low"

* The later WLA0 pulses can pull the new 0 back up, so the time is
* taken at the last crossing of the done level
if final lt $done
  echo "resolved = 0"
else
  meas tran t_done when newdiff=$done rise=last > /dev/null
  if length(t_done) eq 0
    echo "error: QB0 - Q0 never rises through $done V"
    quit 1
  end
  let t_regen_ns = 1e9*(t_done - t_rise)
  echo "resolved = 1"
  echo "t_regen_ns = $&t_regen_ns"
end
.endc

.end
