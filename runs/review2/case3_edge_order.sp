PD12T second review case 3, column line edges against WWL, sf_m40

* ======================================================================
* case3_edge_order.sp   column line skew against the write word line
* ======================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.include pd12t_pair_trial.sp
.temp -40
.options gmin=1e-15

.param vdd=0.9 twp=5n tedge=50p t0=3n
.param pol=0 lead=0 lag=0
.param tlead={lead*1e-9} tlag={lag*1e-9}

* ----------------------------------------------------------------------
* Selected pair and one pair of another row in the same columns
* ----------------------------------------------------------------------

* Column 0 of XSEL is written and its column 1 cell is the row
* half-selected mate. XOTH sits in an unselected row, so its column 0
* cell is column half-selected.
XSEL rbl rwlb wla0 wlb0 rbl rwlb 0 0 0 wwl  x  q0 qb0 q1 qb1 vdd 0  pd12t_pair
XOTH rbl rwlb wla0 wlb0 rbl rwlb 0 0 0 0    xo v0 vb0 v1 vb1 vdd 0  pd12t_pair

VDD   vdd  0  {vdd}
VRBL  rbl  0  {vdd}
VRWLB rwlb 0  {vdd}

* ----------------------------------------------------------------------
* Word lines
* ----------------------------------------------------------------------

* The column line rises lead ns before WWL and falls lag ns after it
VWWL  wwl  0  PULSE(0 {vdd}         {t0}       {tedge} {tedge} {twp-tedge})
VWLA  wla0 0  PULSE(0 {vdd*(1-pol)} {t0-tlead} {tedge} {tedge} {twp-tedge+tlead+tlag})
VWLB  wlb0 0  PULSE(0 {vdd*pol}     {t0-tlead} {tedge} {tedge} {twp-tedge+tlead+tlag})

* The other-row cell holds the opposite of the written cell's old data,
* so the opened access device always faces its stored 0.
.ic v(q0)={vdd*(1-pol)} v(qb0)={vdd*pol} v(q1)={vdd} v(qb1)=0 v(x)={vdd}
+   v(v0)={vdd*pol} v(vb0)={vdd*(1-pol)} v(v1)={vdd} v(vb1)=0 v(xo)={vdd}

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1
option numdgt=5

* WWL falls through 50 % at t0 + t_wp + tedge/2, t_res is 20 ns later
let t_fall  = 8.025e-9
let done    = 0.8*0.9

compose run_lead values 0 0 0 1 2
compose run_lag  values 0 1 2 0 0

echo "pol  lead_ns  lag_ns  diff_at_tres_v  diff_at_100ns_v  t_resolve_ns  x_at_lag_end_v  mate_dip_v  other_row_dip_v"
let p = 0
while p < 2
  alterparam pol=$&const.p
  let k = 0
  while k < 5
    let ld = run_lead[k]
    let lg = run_lag[k]
    alterparam lead=$&ld
    alterparam lag=$&lg
    reset
    tran 5p 100n 0 10p

    * Written cell
    let sense   = 1 - 2*const.p
    let newdiff = sense*(v(qb0) - v(q0))
    let late    = time gt const.t_fall
    let t_open  = vecmax(late*(newdiff lt const.done)*time)
    let t_resolve_ns = 1e9*(t_open - const.t_fall)*(t_open gt 0)
    let x_probe = const.t_fall + const.lg*1e-9
    meas tran diff_tres find v(newdiff) at=28.025n
    meas tran diff_end  find v(newdiff) at=99.9n
    meas tran x_lag     find v(x) at=$&x_probe

    * Half-selected cells
    meas tran mate_q    min  v(q1)
    meas tran mate_qb   max  v(qb1)
    let mate_dip  = 0.9 - mate_q
    if mate_qb gt mate_dip
      let mate_dip = mate_qb
    end
    let other = (1 - const.p)*v(v0) + const.p*v(vb0)
    meas tran other_max max v(other)

    if t_open ge 99e-9
      echo "$&const.p  $&const.ld  $&const.lg  $&diff_tres  $&diff_end  unresolved  $&x_lag  $&mate_dip  $&other_max"
    else
      echo "$&const.p  $&const.ld  $&const.lg  $&diff_tres  $&diff_end  $&t_resolve_ns  $&x_lag  $&mate_dip  $&other_max"
    end
    let const.k = const.k + 1
  end
  let const.p = const.p + 1
end
quit
.endc

.end
