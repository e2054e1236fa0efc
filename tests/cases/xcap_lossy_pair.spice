* pair stand-in whose X admittance is no capacitance: 5 fF behind 1 Mohm
.subckt pd12t_pair RBL0 RWLB0 WLA0 WLB0 RBL1 RWLB1 WLA1 WLB1 RWL WWL X Q0 QB0 Q1 QB1 VDD VSS
R0 X VDD 1k
R1 X inner 1meg
C0 inner VSS 5f
.ends pd12t_pair
