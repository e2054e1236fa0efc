* extracted netlist of a small cell with X in two pieces, for the X capacitance reader
.subckt small X WWL Q VDD VSS
X0 X__label1xt0 WWL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=3.5 w=1 l=0.15
X1 VDD WWL X__label1xt1 VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4
+ as=0.7 ps=4.5 w=2 l=0.15
X2 Q WWL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Rw0 X X__label1xt0 10.5
Rw1 X X__label1xt1 12.5
Cw0 X__label1xt0 VSS 1e-16
Cw1 VSS X__label1xt1 0.2f
Cw2 X 0 5e-17
Cw3 Q X__label1xt0 3e-17
Cw4 X__label1xt1 Q__label2xn1 4e-17
Cw5 WWL X 0.06f
Cw6 X__label1xt0 X__label1xt1 1f
Cw7 Q WWL 1f
.ends small
