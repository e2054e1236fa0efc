PD12T read bit line droop of a 16-cell column, reading a 0 and a 1

* ======================================================================
* rbl.sp   read bit line droop of a 16-cell column
* ======================================================================

* XC0 is the selected row and the other 15 keep RWL at 0 V. RWLB is the
* column's and is low for every row during the read. The write lines
* are low and X is at the rail in every row, as the write foot holds it
* in the array. data is Q of the selected cell, and the other rows hold
* its inverse.
XC0  rbl rwl rwlb 0 0 0 vdd q0  qb0  vdd vss pd12t
XC1  rbl 0   rwlb 0 0 0 vdd q1  qb1  vdd vss pd12t
XC2  rbl 0   rwlb 0 0 0 vdd q2  qb2  vdd vss pd12t
XC3  rbl 0   rwlb 0 0 0 vdd q3  qb3  vdd vss pd12t
XC4  rbl 0   rwlb 0 0 0 vdd q4  qb4  vdd vss pd12t
XC5  rbl 0   rwlb 0 0 0 vdd q5  qb5  vdd vss pd12t
XC6  rbl 0   rwlb 0 0 0 vdd q6  qb6  vdd vss pd12t
XC7  rbl 0   rwlb 0 0 0 vdd q7  qb7  vdd vss pd12t
XC8  rbl 0   rwlb 0 0 0 vdd q8  qb8  vdd vss pd12t
XC9  rbl 0   rwlb 0 0 0 vdd q9  qb9  vdd vss pd12t
XC10 rbl 0   rwlb 0 0 0 vdd q10 qb10 vdd vss pd12t
XC11 rbl 0   rwlb 0 0 0 vdd q11 qb11 vdd vss pd12t
XC12 rbl 0   rwlb 0 0 0 vdd q12 qb12 vdd vss pd12t
XC13 rbl 0   rwlb 0 0 0 vdd q13 qb13 vdd vss pd12t
XC14 rbl 0   rwlb 0 0 0 vdd q14 qb14 vdd vss pd12t
XC15 rbl 0   rwlb 0 0 0 vdd q15 qb15 vdd vss pd12t

.param data   = 0
.param edge   = 0
.param tedge  = 50p
.param t_rwlb = 0.5n
.param t_pre  = 2.5n
.param t0     = 3n
.param t_read = 20n
.param step   = 5p

.csparam bench_t_rwlb = {t_rwlb}
.csparam bench_t0     = {t0}
.csparam bench_t_read = {t_read}
.csparam bench_tedge  = {tedge}
.csparam bench_step   = {step}

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VPCHB pchb 0 PWL(0 0 {t_pre - tedge/2} 0 {t_pre + tedge/2} {vdd})
VRWL  rwl  0 PWL(0 0 {t0 - tedge/2} 0 {t0 + tedge/2} {vdd})

* The RWLB edge pulls RBL down by about 0.2 V through the RBL to RWLB
* coupling of the 16 rows. With RWLB falling 2 ns before the precharge
* ended, the extracted column was back at only 0.69 V at ss_m40, where
* the fitted threshold of a 1.0/0.15 kit pfet is 1.05 V. The reads
* therefore start from an operating point with RWLB already low
* (edge = 0), and the edge gets its own short run for the QB dip
* (edge = 1).
VRWLB rwlb 0 PWL(0 {edge*vdd} {t_rwlb - tedge/2} {edge*vdd} {t_rwlb + tedge/2} 0)

* precharge, on until t_pre
XPRE  rbl  pchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15

* data
.ic v(q0)={vdd*data} v(qb0)={vdd*(1 - data)}
.ic v(q1)={vdd*(1 - data)}  v(qb1)={vdd*data}  v(q2)={vdd*(1 - data)}  v(qb2)={vdd*data}
.ic v(q3)={vdd*(1 - data)}  v(qb3)={vdd*data}  v(q4)={vdd*(1 - data)}  v(qb4)={vdd*data}
.ic v(q5)={vdd*(1 - data)}  v(qb5)={vdd*data}  v(q6)={vdd*(1 - data)}  v(qb6)={vdd*data}
.ic v(q7)={vdd*(1 - data)}  v(qb7)={vdd*data}  v(q8)={vdd*(1 - data)}  v(qb8)={vdd*data}
.ic v(q9)={vdd*(1 - data)}  v(qb9)={vdd*data}  v(q10)={vdd*(1 - data)} v(qb10)={vdd*data}
.ic v(q11)={vdd*(1 - data)} v(qb11)={vdd*data} v(q12)={vdd*(1 - data)} v(qb12)={vdd*data}
.ic v(q13)={vdd*(1 - data)} v(qb13)={vdd*data} v(q14)={vdd*(1 - data)} v(qb14)={vdd*data}
.ic v(q15)={vdd*(1 - data)} v(qb15)={vdd*data}
.nodeset v(q0)={vdd*data} v(qb0)={vdd*(1 - data)}
.nodeset v(q1)={vdd*(1 - data)}  v(qb1)={vdd*data}  v(q2)={vdd*(1 - data)}  v(qb2)={vdd*data}
.nodeset v(q3)={vdd*(1 - data)}  v(qb3)={vdd*data}  v(q4)={vdd*(1 - data)}  v(qb4)={vdd*data}
.nodeset v(q5)={vdd*(1 - data)}  v(qb5)={vdd*data}  v(q6)={vdd*(1 - data)}  v(qb6)={vdd*data}
.nodeset v(q7)={vdd*(1 - data)}  v(qb7)={vdd*data}  v(q8)={vdd*(1 - data)}  v(qb8)={vdd*data}
.nodeset v(q9)={vdd*(1 - data)}  v(qb9)={vdd*data}  v(q10)={vdd*(1 - data)} v(qb10)={vdd*data}
.nodeset v(q11)={vdd*(1 - data)} v(qb11)={vdd*data} v(q12)={vdd*(1 - data)} v(qb12)={vdd*data}
.nodeset v(q13)={vdd*(1 - data)} v(qb13)={vdd*data} v(q14)={vdd*(1 - data)} v(qb14)={vdd*data}
.nodeset v(q15)={vdd*(1 - data)} v(qb15)={vdd*data}

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=6

let vdd  = @vdd[dc]
let half = vdd/2
let done = 0.8*vdd
set vdd  = "$&vdd"
set half = "$&half"
set done = "$&done"

let t_settled = bench_t_rwlb - bench_tedge
let t_quiet   = bench_t0 - bench_tedge/2
let t_end     = bench_t0 + bench_t_read
set t_settled = "$&t_settled"
set t_quiet   = "$&t_quiet"
set t_end     = "$&t_end"
set step      = "$&bench_step"

* meas prints its own result lines, which would read as figures, so they
* go to /dev/null. A failed meas leaves its vector untouched, so each one
* is preset to -1 and checked.

* run 0: RWLB edge with a 0 stored, up to the RWL edge
* run 1: reading a 0, run 2: reading a 1
foreach run 0 1 2
  if $run eq 0
    set data = 0
    set edge = 1
    set t_stop = "$t_quiet"
  else
    let this = $run - 1
    set data = "$&this"
    set edge = 0
    set t_stop = "$t_end"
  end
  alterparam data = $data
  alterparam edge = $edge
  reset
  tran $step $t_stop 0 $step

  * stored bits, settled before the first edge
  let early = time le $t_settled
  let sense = 2*$data - 1
  let worst = vecmin(early*sense*(v(q0) - v(qb0)) + (1 - early)*1e3)
  foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = vecmin(early*sense*(v(qb$row) - v(q$row)) + (1 - early)*1e3)
    if held lt worst
      let worst = held
    end
  end
  if worst lt $done
    echo "error: a stored bit is not settled before $t_settled s ($&worst V) in run $run"
    quit 1
  end

  if $run eq 0
    * dip of the selected QB at 1 as RWLB falls
    let qb_held = -1
    let qb_low  = -1
    meas tran qb_held find v(qb0) at=$t_settled > /dev/null
    meas tran qb_low min v(qb0) from=$t_settled to=$t_quiet > /dev/null
    if qb_held lt 0 or qb_low lt 0
      echo "error: no QB level around the RWLB edge"
      quit 1
    end
    let read_disturb_mv = 1e3*(qb_held - qb_low)
    set read_disturb_mv = "$&read_disturb_mv"
  else
    let t_rise = -1
    meas tran t_rise when v(rwl)=$half rise=1 > /dev/null
    if t_rise lt 0
      echo "error: RWL never reaches $half V"
      quit 1
    end
    let rbl_start = -1
    meas tran rbl_start find v(rbl) at=$&t_rise > /dev/null
    if rbl_start lt 0
      echo "error: no RBL level at RWL 50 %"
      quit 1
    end

    if $run eq 1
      * reading a 0
      let target = rbl_start - 0.1
      let t_low  = -1
      meas tran t_low when v(rbl)=$&target fall=1 from=$&t_rise > /dev/null
      if t_low lt 0
        echo "error: RBL stays above $&target V up to $t_end s"
        quit 1
      end
      let t_droop = t_low - t_rise
      let t_droop_ns = 1e9*t_droop
      set t_droop = "$&t_droop"
      set t_droop_ns = "$&t_droop_ns"
    else
      * reading a 1 against the leakage of the 15 rows that hold a 0
      let t_then   = t_rise + $t_droop
      let rbl_then = -1
      meas tran rbl_then find v(rbl) at=$&t_then > /dev/null
      if rbl_then lt 0
        echo "error: no RBL level at $&t_then s"
        quit 1
      end
      let read1_droop_mv = 1e3*(rbl_start - rbl_then)
      set read1_droop_mv = "$&read1_droop_mv"
    end
  end
end

echo "t_droop_ns = $t_droop_ns"
echo "read1_droop_mv = $read1_droop_mv"
echo "read_disturb_mv = $read_disturb_mv"
.endc

.end
