* pair stand-in with a known X capacitance of 5 fF, held at the rail by 1 kohm
.subckt pd12t_pair RBL0 RWLB0 WLA0 WLB0 RBL1 RWLB1 WLA1 WLB1 RWL WWL X Q0 QB0 Q1 QB1 VDD VSS
R0 X VDD 1k
C0 X VSS 4f
C1 X WWL 1f
.ends pd12t_pair
