PD12T timed write margin of the pair, with static and N-curve flip levels

* ======================================================================
* wm.sp   timed write margin of the pair
* ======================================================================

* Column 0 of the pair is written from the opposite data, column 1 is
* the row half-selected mate. RBL of the written column is at 0 and
* RWLB at the rail, as in the operation table.
XP rbl0 rwlb wla0 wlb0 rbl1 rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd vss pd12t_pair

.param t0     = 1n
.param tedge  = 50p
.param lead   = 0.5n
.param lag    = 0
.param lvl    = {vdd}
.param pol    = 0
.param narrow = 0
.param static = 0

* Each column line edge may come up to lead before and lag after the
* matching WWL edge. The wide pulse rises lead early and falls lag late,
* the narrow one rises lag late and falls lead early. A column line that
* falls after WWL leaves the latch unresolved, so lag is 0.
.param s_rise = {narrow*lag - (1 - narrow)*lead}
.param s_fall = {(1 - narrow)*lag - narrow*lead}

* Writes to other rows of the same column pulse the column line again
* every t_cyc, until t_res after this row's WWL has fallen.
.param pulses = {ceil((t_wp + t_res - s_rise)/t_cyc)}

.csparam bench_t0 = {t0}
.csparam bench_t_wp = {t_wp}
.csparam bench_t_res = {t_res}
.csparam bench_t_cyc = {t_cyc}
.csparam bench_settled = {t0 - lead - tedge}

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VRBL0 rbl0 0 0
VRBL1 rbl1 0 {vdd}
VRWLB rwlb 0 {vdd}

* The static and N-curve sweeps set static = 1, which holds the column
* line at its write level. ngspice takes a DC value for the transient's
* operating point too, so the lines carry none.
VWWL  wwl  0 PULSE(0 {lvl} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})
VWLA  wla0 0 PULSE({static*vdd*(1 - pol)} {vdd*(1 - pol)} {t0 + s_rise - tedge/2} {tedge} {tedge}
+ {t_wp + s_fall - s_rise - tedge} {t_cyc} {pulses})
VWLB  wlb0 0 PULSE({static*vdd*pol} {vdd*pol} {t0 + s_rise - tedge/2} {tedge} {tedge}
+ {t_wp + s_fall - s_rise - tedge} {t_cyc} {pulses})

* N-curve probes on the stored 1, open (1e15 ohm) outside the N-curve
VQF   qf   0 0
RQF0  qf   q0  1e15
VQBF  qbf  0 0
RQBF0 qbf  qb0 1e15

* Old data of the written cell, and a 1 in the mate
.ic v(q0)={vdd*(1 - pol)} v(qb0)={vdd*pol} v(q1)={vdd} v(qb1)=0 v(x)={vdd}
.nodeset v(q0)={vdd*(1 - pol)} v(qb0)={vdd*pol} v(q1)={vdd} v(qb1)=0

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=10

* ngspice lowercases the value of set, which breaks a project path with
* capitals, so the paths are kept by setcs
setcs bench_dir = "$ROOT/benches"

let vdd = @vdd[dc]
set vdd = "$&vdd"
let done = 0.8*vdd
set done = "$&done"

* decision times: WWL falls at t_fall, the latch is judged from t_check
let t_fall    = bench_t0 + bench_t_wp
let t_check   = t_fall + bench_t_res
let t_end     = t_check + bench_t_cyc/2
set t_fall    = "$&t_fall"
set t_check   = "$&t_check"
set t_end     = "$&t_end"
set t_settled = "$&bench_settled"

* ----------------------------------------------------------------------
* Timed write, bisected on the WWL level
* ----------------------------------------------------------------------

* benches/wm_timed.ngs runs the four writes through the script named by
* write_script, in whose place a test can put a stub
setcs write_script = "$bench_dir/wm_write.ngs"
source $bench_dir/wm_timed.ngs

* ----------------------------------------------------------------------
* Static flip level and N-curves of the stored 1
* ----------------------------------------------------------------------

* The static sweep steps WWL up from 0 V with the column line at the
* rail. Each level is solved on its own from the old data (the
* .nodeset), so the cell flips where the old state stops existing. A
* sweep that goes on from the level below can land on the new data 5 mV
* lower (sf_m40 sample 4, write 1), where a solve from the old data
* still finds the cell short of it.
* A point holds the new data at or above 0.8 VDD of newdiff, as in the
* timed write, and the flip level is the lowest from which every higher
* point does (atitune/wm.py). Near the fold a point may still be on the
* middle point (sf_m40 sample 9 at 0.400 V), which is below the flip.
* The N-curves force the node that holds the 1 through a 1 mohm probe,
* up to 50 mV above the rail so that a stored 1 at the rail still shows
* its crossing. Under the hsa compatibility mode a DC point costs about
* 1.7 ms, so the N-curves cover only the 30 mV either side of the static
* flip, which is wider than the 10 mV agreement they test.
set step = 0.005
let top = $vdd + 0.05
set top = "$&top"
let points = floor($vdd/$step + 0.5) + 1
set points = "$&points"
alterparam static = 1
foreach pol 0 1
  alterparam pol = $pol
  reset

  * one DC point per level, appended to the file after the first; short
  * is the highest level short of the new data
  set curve = "static_$pol"
  set index = 0
  set short = 0
  repeat $points
    let level = $index*$step
    set level = "$&level"
    if $index eq 0
      unset appendwrite
    else
      set appendwrite
    end
    dc vwwl $level $level $step
    wrdata $curve v(wwl) v(q0) v(qb0)
    let newdiff = (1 - 2*$pol)*(v(qb0) - v(q0))
    if newdiff lt $done
      set short = "$level"
    end
    destroy all
    let next = $index + 1
    set index = "$&next"
  end
  unset appendwrite

  * the N-curves span the flip level, or the top when the top is short
  let first = $short + $step
  if first gt $vdd
    let first = $vdd
  end
  let low  = first - 0.03
  let high = first + 0.03
  if low lt 0
    let low = 0
  end
  if high gt $vdd
    let high = $vdd
  end
  set low  = "$&low"
  set high = "$&high"

  set curve = "ncurve_$pol"
  if $pol eq 0
    alter rqf0 = 1e-3
    dc vqf 0 $top $step vwwl $low $high $step
    wrdata $curve v(wwl) v(qf) i(vqf)
    alter rqf0 = 1e15
  else
    alter rqbf0 = 1e-3
    dc vqbf 0 $top $step vwwl $low $high $step
    wrdata $curve v(wwl) v(qbf) i(vqbf)
    alter rqbf0 = 1e15
  end
end
.endc

.end
