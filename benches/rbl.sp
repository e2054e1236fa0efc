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

* The reads start with RWLB already low and need no time for its edge, so
* they run shift earlier: their precharge is released at t_rwlb.
.param shift  = {t_pre - t_rwlb}
.param early  = {(1 - edge)*shift}

.csparam bench_t_rwlb = {t_rwlb}
.csparam bench_shift  = {shift}
.csparam bench_t0     = {t0}
.csparam bench_t_read = {t_read}
.csparam bench_tedge  = {tedge}
.csparam bench_step   = {step}

* ----------------------------------------------------------------------
* Supplies and lines
* ----------------------------------------------------------------------

VDD   vdd  0 {vdd}
VSS   vss  0 0
VPCHB pchb 0 PWL(0 0 {t_pre - early - tedge/2} 0 {t_pre - early + tedge/2} {vdd})
VRWL  rwl  0 PWL(0 0 {t0 - early - tedge/2} 0 {t0 - early + tedge/2} {vdd})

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
* ngspice lowercases the value of set, which breaks a project path with
* capitals, so the paths are kept by setcs
setcs bench_dir = "$ROOT/benches"
setcs root = "$ROOT"
source $bench_dir/rbl.ngs
.endc

.end
