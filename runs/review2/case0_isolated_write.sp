PD12T second review, isolated write at sf_m40, seed and trial sizes

* ======================================================================
* case0_isolated_write.sp   one write, no later column activity
* ======================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.include pd12t_pair_trial.sp
.temp -40
.options gmin=1e-15

.param vdd=0.9 twp=5n tedge=50p t0=1n
.param pol=0

XP  rbl rwlb wla0 wlb0 rbl rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd 0  pd12t_pair

VDD   vdd  0  {vdd}
VRBL  rbl  0  {vdd}
VRWLB rwlb 0  {vdd}

VWWL  wwl  0  PULSE(0 {vdd}         {t0} {tedge} {tedge} {twp-tedge})
VWLA  wla0 0  PULSE(0 {vdd*(1-pol)} {t0} {tedge} {tedge} {twp-tedge})
VWLB  wlb0 0  PULSE(0 {vdd*pol}     {t0} {tedge} {tedge} {twp-tedge})

.ic v(q0)={vdd*(1-pol)} v(qb0)={vdd*pol} v(q1)={vdd} v(qb1)=0 v(x)={vdd}

.control
set num_threads=1
option numdgt=5

* WWL falls through 50 % at 6.025 ns, t_res is 20 ns later

* sizing 0 is the seed of sizing/pd12t.toml with MD 2.0 and MXU 1.0,
* sizing 1 the trial defaults
compose size_pd   values 1.0  0.42
compose size_lpd  values 0.18 0.15
compose size_cut  values 1.0  2.0
compose size_xu   values 1.0  4.0

echo "sizing  pol  diff_at_tres_v  diff_at_200ns_v  x_at_11ns_v"
let k = 0
while k < 2
  let a = size_pd[k]
  let b = size_lpd[k]
  let c = size_cut[k]
  let d = size_xu[k]
  alterparam w_pd=$&a
  alterparam l_pd=$&b
  alterparam w_cut=$&c
  alterparam w_xu=$&d
  let p = 0
  while p < 2
    alterparam pol=$&const.p
    reset
    tran 5p 200n 0 10p
    let sense   = 1 - 2*const.p
    let newdiff = sense*(v(qb0) - v(q0))
    meas tran diff_tres find v(newdiff) at=26.025n
    meas tran diff_end  find v(newdiff) at=199.9n
    meas tran x_next    find v(x) at=11n
    echo "$&const.k  $&const.p  $&diff_tres  $&diff_end  $&x_next"
    let const.p = const.p + 1
  end
  let const.k = const.k + 1
end
quit
.endc

.end
