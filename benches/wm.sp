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
.param other1 = 0
.param other2 = 0

* Each column line edge may come up to lead before and lag after the
* matching WWL edge. The wide pulse rises lead early and falls lag late,
* the narrow one rises lag late and falls lead early. A column line that
* falls after WWL leaves the latch unresolved, so lag is 0.
.func rise(n) {n*lag - (1 - n)*lead}
.param s_rise = {rise(narrow)}
.param s_fall = {(1 - narrow)*lag - narrow*lead}
.param t_on   = {t0 + s_rise - tedge/2}
.param t_off  = {t0 + t_wp + s_fall - tedge/2}

* Writes to other rows of the same column pulse a column line of the
* written cell every t_cyc, until t_res after this row's WWL has fallen.
* other1 and other2 give the data of the two rewrites: at 0 a rewrite
* repeats the written data on the written line, at 1 it carries the
* other data on the other line. The offset keeps a rewrite that rises at
* t_res from counting through rounding. The deck has sources for two
* rewrites, and the control scripts stop where more fall before t_res.
.func rewrites_of(n) {ceil((t_wp + t_res - rise(n))/t_cyc - 1e-6) - 1}
.param rewrites = {rewrites_of(narrow)}
.param data1    = {abs(pol - other1)}
.param data2    = {abs(pol - other2)}
.param wla1     = {rewrites >= 1 ? vdd*(1 - data1) : 0}
.param wlb1     = {rewrites >= 1 ? vdd*data1 : 0}
.param wla2     = {rewrites >= 2 ? vdd*(1 - data2) : 0}
.param wlb2     = {rewrites >= 2 ? vdd*data2 : 0}

.csparam bench_rewrites_0 = {rewrites_of(0)}
.csparam bench_rewrites_1 = {rewrites_of(1)}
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

* Each column line carries the write pulse and one pulse per rewrite.
* The static and N-curve sweeps set static = 1, which holds the written
* line at its write level. ngspice takes a DC value for the transient's
* operating point too, so the lines carry none. A source per pulse in
* series changes the DC circuit, which moved the static flip of write 1
* at sf_m40 samples 4 and 14 5 mV lower.
VWWL  wwl  0 PULSE(0 {lvl} {t0 - tedge/2} {tedge} {tedge} {t_wp - tedge})
VWLA  wla0 0 PWL(0 {static*vdd*(1 - pol)} {t_on} {static*vdd*(1 - pol)}
+ {t_on + tedge} {vdd*(1 - pol)} {t_off} {vdd*(1 - pol)} {t_off + tedge} 0
+ {t_on + t_cyc} 0 {t_on + t_cyc + tedge} {wla1} {t_off + t_cyc} {wla1} {t_off + t_cyc + tedge} 0
+ {t_on + 2*t_cyc} 0 {t_on + 2*t_cyc + tedge} {wla2} {t_off + 2*t_cyc} {wla2}
+ {t_off + 2*t_cyc + tedge} 0)
VWLB  wlb0 0 PWL(0 {static*vdd*pol} {t_on} {static*vdd*pol}
+ {t_on + tedge} {vdd*pol} {t_off} {vdd*pol} {t_off + tedge} 0
+ {t_on + t_cyc} 0 {t_on + t_cyc + tedge} {wlb1} {t_off + t_cyc} {wlb1} {t_off + t_cyc + tedge} 0
+ {t_on + 2*t_cyc} 0 {t_on + 2*t_cyc + tedge} {wlb2} {t_off + 2*t_cyc} {wlb2}
+ {t_off + 2*t_cyc + tedge} 0)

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
* ngspice lowercases the value of set, which breaks a project path with
* capitals, so the paths are kept by setcs
setcs bench_dir = "$ROOT/benches"
setcs root = "$ROOT"
source $bench_dir/wm.ngs
.endc

.end
