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
set bench_dir = "$ROOT/benches"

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

set margin     = "$vdd"
set fails      = 0
set t_resolve_worst = 0

foreach pol 0 1
  foreach narrow 0 1
    alterparam pol = $pol
    alterparam narrow = $narrow

    * full level first
    set level = "$vdd"
    source $bench_dir/wm_write.ngs
    if $resolved eq 0
      set fails = 1
      set margin = 0
      echo "write_margin_$pol$narrow = 0"
      echo "t_resolve_ns_$pol$narrow unresolved at t_res"
    else
      let t_ns = 1e9*$t_resolve
      echo "t_resolve_ns_$pol$narrow = $&t_ns"
      if t_ns gt $t_resolve_worst
        set t_resolve_worst = "$&t_ns"
      end

      * the lower bracket must fail, or the bisection is void
      set level = 0
      source $bench_dir/wm_write.ngs
      if $resolved ne 0
        echo "error: the cell writes with WWL at 0 V"
        quit 1
      end

      set low  = 0
      set high = "$vdd"
      repeat 7
        let mid = ($low + $high)/2
        set level = "$&mid"
        source $bench_dir/wm_write.ngs
        if $resolved eq 1
          set high = "$level"
        else
          set low = "$level"
        end
      end
      let this = $vdd - $high
      echo "write_margin_$pol$narrow = $&this"
      if this lt $margin
        set margin = "$&this"
      end
    end
  end
end

* A run where the cell failed at the full level has no resolve time
echo "write_margin = $margin"
echo "fails_at_vdd = $fails"
if $fails eq 0
  echo "t_resolve_ns = $t_resolve_worst"
end
echo "vdd $vdd" > wm_timed.txt
echo "write_margin $margin" >> wm_timed.txt
echo "fails_at_vdd $fails" >> wm_timed.txt

* ----------------------------------------------------------------------
* Static flip level and N-curves of the stored 1
* ----------------------------------------------------------------------

* The static sweep steps WWL up from 0 V with the column line at the rail
* and the old data as the starting point, so the cell flips where the
* old state stops existing. The N-curves force the node that holds the
* 1 through a 1 mohm probe, up to 50 mV above the rail so that a stored
* 1 at the rail still shows its crossing. Under the hsa compatibility mode a DC point
* costs about 1.7 ms, so the N-curves cover only the 30 mV either side
* of the static flip, which is wider than the 10 mV agreement they test.
set step = 0.005
let top = $vdd + 0.05
set top = "$&top"
alterparam static = 1
foreach pol 0 1
  alterparam pol = $pol
  reset
  dc vwwl 0 $vdd $step
  set curve = "static_$pol"
  wrdata $curve v(wwl) v(q0) v(qb0)

  let newdiff = (1 - 2*$pol)*(v(qb0) - v(q0))
  let flipped = newdiff gt 0
  let first   = vecmin(flipped*v(wwl) + (1 - flipped)*$vdd)
  let low     = first - 0.03
  let high    = first + 0.03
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
