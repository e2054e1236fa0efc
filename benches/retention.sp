PD12T retention rail of the bitcell from its hold butterfly

* ======================================================================
* retention.sp   lowest rail that keeps the hold SNM
* ======================================================================

* One butterfly as in snm.sp, at hold bias with every line at the rail
* lowered to the retention level. RS floats while the forced QB is low,
* so at gmin 1e-16 and -40 C ngspice can need its transient fallback for
* the operating point. RS drives no gate, but at -40 C and rails below
* 0.25 V ngspice also returns unconverged points on Q, mostly at gmin
* 1e-16: the curves swept up and down then differ by tens of mV, and the
* SNM can fall as the rail rises (runs/retention_gmin/report.md). The
* second pass therefore carries on past curves that no SNM reads, and
* the post script prints no move from a pass whose SNM falls with the
* rail.
XL rbl 0 rwlb 0 0 0 x ql rail_f rail 0 pd12t
XR rbl 0 rwlb 0 0 0 x rail_f qbr rail 0 pd12t

* The bisection runs down to 0.1 V, below the rail at every corner and
* gmin (the lowest, 0.13 V, at sf_85 and at sf_m40 and tt_m40 with gmin
* 1e-16), so that a rail below the result is tried and fails. Its last
* step is 0.6 V / 256 = 2.3 mV. A pass that ends at the bottom all the
* same gives vdd_ret as an upper bound and no move. Below 0.1 V the
* curves at gmin 1e-16 and ss_m40 cross 5 times (0.07 V to 0.09 V).
.param rail   = {vdd}
.param top    = {vdd}
.param check  = 0.7
.param bottom = 0.1

.csparam bench_top    = {top}
.csparam bench_check  = {check}
.csparam bench_bottom = {bottom}
.csparam bench_floor  = {snm_ret}

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

VRAIL rail   0 {rail}
VRBL  rbl    0 {rail}
VRWLB rwlb   0 {rail}
VX    x      0 {rail}
VF    rail_f 0 0

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.control
* ngspice lowercases the value of set, which breaks a project path with
* capitals, so the paths are kept by setcs
setcs bench_dir = "$ROOT/benches"
setcs root = "$ROOT"
source $bench_dir/retention.ngs
.endc

.end
