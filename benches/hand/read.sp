PD12T read stack current and read bit line droop of one cell

* ======================================================================
* read.sp   read stack current and RBL droop of a stored 0
* ======================================================================

* XC stores a 0, so QB turns on MR2 and RWL discharges RBL through the
* read stack into RWLB at 0 V. The write lines are low and X is held at
* the rail.
XC rbl rwl 0 0 0 0 x q qb vdd vss pd12t

.param t0    = 1n
.param tedge = 50p
.param c_rbl = 20f

.csparam bench_t0    = {t0}
.csparam bench_t_wp  = {t_wp}
.csparam bench_c_rbl = {c_rbl}

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VX    x    0 {vdd}
VRWL  rwl  0 PULSE(0 {vdd} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})

* RBL load and precharge
CRBL  rbl  0 {c_rbl}
VPRE  pre  0 {vdd}
RPRE  pre  rbl 1e-3

.ic v(q)=0 v(qb)={vdd} v(rbl)={vdd}
.nodeset v(q)=0 v(qb)={vdd}

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=6

let vdd   = @vdd[dc]
let half  = vdd/2
let droop = vdd - 0.1
let t_end = bench_t0 + bench_t_wp
set vdd   = "$&vdd"
set half  = "$&half"
set droop = "$&droop"
set t_end = "$&t_end"

* stack current, RBL held by VPRE
* A one-point sweep sets RWL to the rail for this point only, so the
* transient below still starts from RWL at 0 V.
dc vrwl $vdd $vdd 1
let i_read_ua = -1e6*i(vpre)
set i_read_ua = "$&i_read_ua"

* RBL droop on CRBL
* RPRE is opened before the transient and .ic starts RBL at the rail,
* so that the droop comes from CRBL and the stack alone.
alter rpre = 1e15
tran 1p $t_end 0 1p

* meas prints its own result lines, which would read as figures, so
* they are sent to /dev/null. A failed meas leaves its vector as it
* was, so each one is preset to -1 and checked.
let t_rise = -1
let t_low = -1
meas tran t_rise when v(rwl)=$half rise=1 > /dev/null
meas tran t_low when v(rbl)=$droop fall=1 > /dev/null
if t_rise lt 0 or t_low lt 0
  echo "error: RBL stays above $droop V while RWL is high"
  quit 1
end
let t_droop_ns = 1e9*(t_low - t_rise)
let c_rbl_ff   = 1e15*bench_c_rbl

echo "i_read_ua = $i_read_ua"
echo "t_droop_ns = $&t_droop_ns"
echo "c_rbl_ff = $&c_rbl_ff"
.endc

.end
