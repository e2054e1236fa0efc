PD12T second review case 2, write recovery under local mismatch, sf_m40

* ======================================================================
* case2_recovery_mismatch.sp   write recovery with mismatch samples
* ======================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf_mm
.include pd12t_pair_trial.sp
.temp -40
.options gmin=1e-15

.param vdd=0.9 twp=5n tedge=50p t0=1n
.param pol=0 level=0.9

* ----------------------------------------------------------------------
* Pair under test
* ----------------------------------------------------------------------

XP  rbl rwlb wla0 wlb0 rbl rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd 0  pd12t_pair

VDD   vdd  0  {vdd}
VRBL  rbl  0  {vdd}
VRWLB rwlb 0  {vdd}

* Only WWL is lowered for the margin point. The column lines stay at VDD.
VWWL  wwl  0  PULSE(0 {level}       {t0} {tedge} {tedge} {twp-tedge})
VWLA  wla0 0  PULSE(0 {vdd*(1-pol)} {t0} {tedge} {tedge} {twp-tedge})
VWLB  wlb0 0  PULSE(0 {vdd*pol}     {t0} {tedge} {tedge} {twp-tedge})

.ic v(q0)={vdd*(1-pol)} v(qb0)={vdd*pol} v(q1)={vdd} v(qb1)=0 v(x)={vdd}

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

* Sample 0 is the nominal cell, run with mismatch_factor = 0 in the _mm
* section, which reproduces the plain section. Samples 1 to 20 use seeds
* 1 to 20. The same seed draws the same devices for every level and
* polarity because the netlist is unchanged between runs.

.control
set num_threads=1
option numdgt=5

* WWL falls through 50 % at t0 + t_wp + tedge/2, t_res is 20 ns later
let t_fall  = 6.025e-9
let done    = 0.8*0.9

compose levels values 0.9 0.75

echo "level  pol  sample  diff_at_tres_v  t_resolve_ns"
let i = 0
while i < 2
  let lv = levels[i]
  alterparam level=$&lv
  let p = 0
  while p < 2
    alterparam pol=$&const.p
    let s = 0
    while s <= 20
      if s eq 0
        alterparam mismatch_factor=0
      else
        alterparam mismatch_factor=1
        setseed $&const.s
      end
      reset
      tran 5p 100n 0 10p

      let sense   = 1 - 2*const.p
      let newdiff = sense*(v(qb0) - v(q0))
      let late    = time gt const.t_fall
      let t_open  = vecmax(late*(newdiff lt const.done)*time)
      let t_resolve_ns = 1e9*(t_open - const.t_fall)*(t_open gt 0)
      meas tran diff_tres find v(newdiff) at=26.025n
      if t_open ge 99e-9
        echo "$&const.lv  $&const.p  $&const.s  $&diff_tres  unresolved"
      else
        echo "$&const.lv  $&const.p  $&const.s  $&diff_tres  $&t_resolve_ns"
      end
      destroy
      let const.s = const.s + 1
    end
    let const.p = const.p + 1
  end
  let const.i = const.i + 1
end
quit
.endc

.end
