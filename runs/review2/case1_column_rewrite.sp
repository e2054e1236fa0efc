PD12T second review case 1, same-column writes during write recovery, sf_m40

* ======================================================================
* case1_column_rewrite.sp   same-column writes during write recovery
* ======================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.include pd12t_pair_trial.sp
.temp -40
.options gmin=1e-15

.param vdd=0.9 twp=5n tcyc=10n tedge=50p t0=1n
.param pol=0 again_a=0 again_b=0 second=1

* ----------------------------------------------------------------------
* Pair under test
* ----------------------------------------------------------------------

* Column 0 is written. Column 1 belongs to the other word of the mux pair
* and stays unselected.
XP  rbl rwlb wla0 wlb0 rbl rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd 0  pd12t_pair

VDD   vdd  0  {vdd}
VRBL  rbl  0  {vdd}
VRWLB rwlb 0  {vdd}

* ----------------------------------------------------------------------
* Word lines
* ----------------------------------------------------------------------

VWWL  wwl  0  PULSE(0 {vdd} {t0} {tedge} {tedge} {twp-tedge})

* Each column line is three stacked pulses: the write of this cell, then
* writes to another row of the same column one and two cycles later. This
* row's WWL stays low for those, so MXU holds X at the rail.
VA1   wla0 na2  PULSE(0 {vdd*(1-pol)}         {t0}        {tedge} {tedge} {twp-tedge})
VA2   na2  na3  PULSE(0 {vdd*again_a}         {t0+tcyc}   {tedge} {tedge} {twp-tedge})
VA3   na3  0    PULSE(0 {vdd*again_a*second}  {t0+2*tcyc} {tedge} {tedge} {twp-tedge})
VB1   wlb0 nb2  PULSE(0 {vdd*pol}             {t0}        {tedge} {tedge} {twp-tedge})
VB2   nb2  nb3  PULSE(0 {vdd*again_b}         {t0+tcyc}   {tedge} {tedge} {twp-tedge})
VB3   nb3  0    PULSE(0 {vdd*again_b*second}  {t0+2*tcyc} {tedge} {tedge} {twp-tedge})

.ic v(q0)={vdd*(1-pol)} v(qb0)={vdd*pol} v(q1)={vdd} v(qb1)=0 v(x)={vdd}

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1
option numdgt=5

* WWL falls through 50 % at t0 + t_wp + tedge/2, t_res is 20 ns later
let t_fall = 6.025e-9
let done   = 0.8*0.9

* polarity, later writes on WLA, on WLB, second later write
compose run_pol    values 0 0 0 0 1 1 1 1
compose run_a      values 0 1 1 0 0 0 0 1
compose run_b      values 0 0 0 1 0 1 1 0
compose run_second values 0 0 1 1 0 0 1 1

echo "run  pol  again_a  again_b  second  diff_at_tres_v  diff_at_200ns_v  t_resolve_ns  t_qb_mid_ns  x_at_11ns_v"
let k = 0
while k < 8
  let p  = run_pol[k]
  let ra = run_a[k]
  let rb = run_b[k]
  let r2 = run_second[k]
  alterparam pol=$&p
  alterparam again_a=$&ra
  alterparam again_b=$&rb
  alterparam second=$&r2
  reset
  tran 5p 200n 0 10p

  * Resolve time is the last moment after WWL falls at which the latch is
  * short of 0.8 VDD in the new sense, and 0 if it was resolved as WWL
  * fell. QB mid is the same for QB against VDD/2.
  let sense   = 1 - 2*const.p
  let newdiff = sense*(v(qb0) - v(q0))
  let newqb   = const.p*0.9 + sense*v(qb0)
  let late    = time gt const.t_fall
  let t_open  = vecmax(late*(newdiff lt const.done)*time)
  let t_mid   = vecmax(late*(newqb lt 0.45)*time)
  let t_res_ns = 1e9*(t_open - const.t_fall)*(t_open gt 0)
  let t_mid_ns = 1e9*(t_mid - const.t_fall)*(t_mid gt 0)
  meas tran diff_tres find v(newdiff) at=26.025n
  meas tran diff_end  find v(newdiff) at=199.9n
  meas tran x_next    find v(x) at=11n

  set line = "$&const.k  $&const.p  $&const.ra  $&const.rb  $&const.r2  $&diff_tres  $&diff_end"
  if t_open ge 199e-9
    set line = "$line  unresolved"
  else
    set line = "$line  $&t_res_ns"
  end
  if t_mid ge 199e-9
    set line = "$line  uncrossed"
  else
    set line = "$line  $&t_mid_ns"
  end
  echo "$line  $&x_next"
  let const.k = const.k + 1
end
quit
.endc

.end
