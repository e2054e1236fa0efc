PD12T column half-select dip of a stored 1 in the pair

* ======================================================================
* halfsel.sp   column half-select dip of a stored 1
* ======================================================================

* XP writes column 1 to 0 from a stored 1 at t0, with column 0 holding a
* 1. One t_cyc later WLA0 pulses with WWL low, as a write to another row
* of column 0 does, and opens the stored 1 onto X.
XP rbl0 rwlb wla0 0 rbl1 rwlb wla1 0 0 wwl x q0 qb0 q1 qb1 vdd vss pd12t_pair

.param t0    = 1n
.param tedge = 50p
.param mate  = 1

.csparam bench_t0    = {t0}
.csparam bench_t_wp  = {t_wp}
.csparam bench_t_cyc = {t_cyc}
.csparam bench_t_res = {t_res}

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VRBL0 rbl0 0 {vdd}
VRBL1 rbl1 0 0
VRWLB rwlb 0 {vdd}

* The second run sets mate = 0, which leaves out the write of column 1,
* so that X sits at the rail when WLA0 opens.
VWWL  wwl  0 PULSE(0 {mate*vdd} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})
VWLA1 wla1 0 PULSE(0 {mate*vdd} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})
VWLA0 wla0 0 PULSE(0 {vdd} {t0 + t_cyc - tedge/2} {tedge} {tedge} {t_wp - tedge})

.ic v(q0)={vdd} v(qb0)=0 v(x)={vdd} v(q1)={vdd} v(qb1)=0
.nodeset v(q0)={vdd} v(qb0)=0 v(q1)={vdd} v(qb1)=0

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=6

let vdd    = @vdd[dc]
let half   = vdd/2
let t_open = bench_t0 + bench_t_cyc
let t_end  = t_open + bench_t_wp + bench_t_res
set vdd    = "$&vdd"
set half   = "$&half"
set t_end  = "$&t_end"

* after the write of the mate
tran 1p $t_end 0 1p

* meas prints its own result lines, which would read as figures, so
* they are sent to /dev/null
meas tran t_rise when v(wla0)=$half rise=1 > /dev/null
meas tran t_fall when v(wla0)=$half fall=1 > /dev/null
let t_window = t_fall + 2n
meas tran x_start find v(x) at=t_rise > /dev/null
meas tran q0_min min v(q0) from=t_rise to=t_window > /dev/null
let dip_mv = 1000*($vdd - q0_min)
let q0_end = v(q0)[length(v(q0)) - 1]
set x_start = "$&x_start"
set dip_mv  = "$&dip_mv"
set q0_end  = "$&q0_end"

* X held at the rail
alterparam mate = 0
reset
tran 1p $t_end 0 1p
meas tran t_rise when v(wla0)=$half rise=1 > /dev/null
meas tran t_fall when v(wla0)=$half fall=1 > /dev/null
let t_window = t_fall + 2n
meas tran q0_min min v(q0) from=t_rise to=t_window > /dev/null
let dip_wla_only_mv = 1000*($vdd - q0_min)

echo "x_start = $x_start"
echo "dip_mv = $dip_mv"
echo "q0_end = $q0_end"
echo "dip_wla_only_mv = $&dip_wla_only_mv"
.endc

.end
