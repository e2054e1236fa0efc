* ======================================================================
* pd12t_pair_trial.sp   trial bitcell and pair with trial write foot
* ======================================================================

* Trial sizes for the review runs only, until the hand equations and the
* search size the cell. The seed sizing of sizing/pd12t.toml does not
* resolve an isolated write by t_res at sf_m40 (case0_isolated_write.sp),
* so these defaults take a narrower, shorter pull-down and wider cut-off
* switches, which do. MD and MXU are not sized yet.
.param w_pd=0.42 l_pd=0.15 w_pu=1.0 l_pu=0.18 w_cut=2.0 w_acc=0.84
.param w_md=2.0 w_xu=4.0

.subckt pd12t RBL RWL RWLB WLA WLB WWL X Q QB VDD VSS
XMPL1 PL   WLA  VDD   VDD  sky130_fd_pr__pfet_01v8  w={w_cut}  l=0.15
XMPL2 PL   WWL  VDD   VDD  sky130_fd_pr__pfet_01v8  w={w_cut}  l=0.15
XMPR1 PR   WLB  VDD   VDD  sky130_fd_pr__pfet_01v8  w={w_cut}  l=0.15
XMPR2 PR   WWL  VDD   VDD  sky130_fd_pr__pfet_01v8  w={w_cut}  l=0.15
XMUL  Q    QB   PL    VDD  sky130_fd_pr__pfet_01v8  w={w_pu}   l={l_pu}
XMUR  QB   Q    PR    VDD  sky130_fd_pr__pfet_01v8  w={w_pu}   l={l_pu}
XMNL  Q    QB   VSS   VSS  sky130_fd_pr__nfet_01v8  w={w_pd}   l={l_pd}
XMNR  QB   Q    VSS   VSS  sky130_fd_pr__nfet_01v8  w={w_pd}   l={l_pd}
XMAL  Q    WLA  X     VSS  sky130_fd_pr__nfet_01v8  w={w_acc}  l=0.15
XMAR  QB   WLB  X     VSS  sky130_fd_pr__nfet_01v8  w={w_acc}  l=0.15
XMR1  RBL  RWL  RS    VSS  sky130_fd_pr__nfet_01v8  w=0.42     l=0.15
XMR2  RS   QB   RWLB  VSS  sky130_fd_pr__nfet_01v8  w=0.42     l=0.15
.ends

.subckt pd12t_pair RBL0 RWLB0 WLA0 WLB0 RBL1 RWLB1 WLA1 WLB1 RWL WWL X
+ Q0 QB0 Q1 QB1 VDD VSS
XC0   RBL0 RWL  RWLB0 WLA0 WLB0 WWL X Q0 QB0 VDD VSS  pd12t
XC1   RBL1 RWL  RWLB1 WLA1 WLB1 WWL X Q1 QB1 VDD VSS  pd12t
XMD   X    WWL  VSS   VSS  sky130_fd_pr__nfet_01v8  w={w_md}   l=0.15
XMXU  X    WWL  VDD   VDD  sky130_fd_pr__pfet_01v8  w={w_xu}   l=0.15
.ends
