PD12T hold SNM by DC noise sources in series with the inverter inputs

* ======================================================================
* noise_snm.sp   hold SNM as the noise level that upsets the latch
* ======================================================================

* pd12t_noise is pd12t with the gates of MUL and MNL on GL and those of
* MUR and MNR on GR, the test writes it from cells/pd12t.spice. Its ports
* are those of pd12t with GL and GR after QB. MR2 keeps its gate on QB.
* X1 starts from a stored 1 (Q high, QB low) and X0 from a stored 0.
X1 rbl rwl rwlb wla wlb wwl x q1 qb1 gl1 gr1 vdd vss pd12t_noise
X0 rbl rwl rwlb wla wlb wwl x q0 qb0 gl0 gr0 vdd vss pd12t_noise

* ----------------------------------------------------------------------
* Hold bias, from the operation table
* ----------------------------------------------------------------------

* WLA, WLB, WWL and RWL low, RBL and RWLB at the rail, and X at the rail
* as the write foot holds it in an unselected row
VDD  vdd  0 {vdd}
VSS  vss  0 0
VWLA wla  0 0
VWLB wlb  0 0
VWWL wwl  0 0
VRWL rwl  0 0
VRBL rbl  0 {vdd}
VRWLB rwlb 0 {vdd}
VX   x    0 {vdd}

* ----------------------------------------------------------------------
* Noise sources
* ----------------------------------------------------------------------

* Each cell has its own level, VN1 or VN0, driving its two series
* sources in the sense that upsets it: for the stored 1 the left
* inverter sees QB + VN1 and the right one Q - VN1, for the stored 0 the
* left one sees QB - VN0 and the right one Q + VN0.
VN1  vn1  0 0
VN0  vn0  0 0
ENL1 gl1 qb1 vn1 0  1
ENR1 gr1 q1  vn1 0 -1
ENL0 gl0 qb0 vn0 0 -1
ENR0 gr0 q0  vn0 0  1

.nodeset v(q1)={vdd} v(qb1)=0 v(q0)=0 v(qb0)={vdd}

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.control
set num_threads=1
set numdgt=15

* The noise rises from 0 in 0.5 mV steps, each point starting from the
* last, so a cell keeps its data until its state stops existing. The two
* states are swept apart: where one cell jumps, the solver steps gmin
* over the whole circuit, which can drop the other cell into its
* opposite state while its own noise is still below its margin.
* A failed meas leaves its vector as it was, so each flip is preset to
* an impossible value and checked.
let vdd = @vdd[dc]
set vdd = "$&vdd"

* stored 1: noise level, Q, noise level, QB
dc vn1 0 $vdd 0.5m
wrdata noise_q1.txt v(q1) v(qb1)
let d1 = v(q1) - v(qb1)
let start_q1 = d1[0]
let flip_q1 = -1
meas dc flip_q1 when d1=0 fall=1 > /dev/null
echo "start_q1 = $&start_q1"
if flip_q1 lt 0
  echo "error: the stored 1 keeps its data up to $vdd V of noise"
  quit 1
end
echo "flip_q1 = $&flip_q1"

* stored 0: noise level, Q, noise level, QB
dc vn0 0 $vdd 0.5m
wrdata noise_q0.txt v(q0) v(qb0)
let d0 = v(qb0) - v(q0)
let start_q0 = d0[0]
let flip_q0 = -1
meas dc flip_q0 when d0=0 fall=1 > /dev/null
echo "start_q0 = $&start_q0"
if flip_q0 lt 0
  echo "error: the stored 0 keeps its data up to $vdd V of noise"
  quit 1
end
echo "flip_q0 = $&flip_q0"
.endc

.end
