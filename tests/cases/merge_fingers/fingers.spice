* pair, extracted by Magic
.subckt pair D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X1 D G S VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=66.12 ps=489.06 w=4 l=0.15
X3 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X4 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29
+ as=1.16 ps=8.58 w=4 l=0.15
X5 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
Cw0 D VSS 1.5e-15
Cw1 G S 2e-16
.ends pair
