* gm_aux: the cross-coupled auxiliary transconductor (derivative superposition).
* Three segments, k = 0, 1, 2, each on its own tail: segment k is 2^k units, a unit being a pair of
* 20 um / 0.25 um devices (5 fingers of 4 um) on a 0.125 mA tail (5 mirror units of 4 um / 0.5 um
* from VBN). So the current density, and with it b3/b1, is the same at every code, and b1, b3 grow
* with the code. The unit sits at gm/ID ~ 18 (62.5 uA a side, 3.1 uA/um): its c3/c1 is ~ 4x the main
* pair's, so nulling the main cubic costs only ~ 2.5 dB of gain. The null drifts most at ss_hot,
* where the weak-inversion cubic falls with (n Ut)^2: 0.1 mA units put it at a3/b3 = 7.5 there
* (refused) and 4.7 at tt; 0.125 mA units put it near 6 at ss_hot and 3.8 at tt.
* Each unit is its own set of instances (m would share one mismatch draw).
* Cross-coupling: the device on RFP drains into XN, the one on RFN into XP (the aux current
* subtracts from the main pair's). EN0..EN2 gate the segments' tail gates (pass/clamp).
.subckt gm_aux RFP RFN XP XN VBN EN0 EN1 EN2 VDD VSS
* Segment 0: 1 unit, 0.125 mA, enabled by EN0.
XA00P XN RFP SA0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA00N XP RFN SA0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XT00 SA0 TG0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XPS0 VBN EN0 TG0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL0 TG0 ENB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 ENB0 EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 ENB0 EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Segment 1: 2 units, 0.25 mA, enabled by EN1.
XA10P XN RFP SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA10N XP RFN SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XT10 SA1 TG1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA11P XN RFP SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA11N XP RFN SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XT11 SA1 TG1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XPS1 VBN EN1 TG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL1 TG1 ENB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 ENB1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 ENB1 EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Segment 2: 4 units, 0.5 mA, enabled by EN2.
XA20P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA20N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XT20 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA21P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA21N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XT21 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA22P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA22N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XT22 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA23P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA23N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XT23 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XPS2 VBN EN2 TG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 TG2 ENB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 ENB2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 ENB2 EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* (Pass: 1 um NMOS, static; clamp: 1 um NMOS; local inverter: minimum devices.)
* Estimated wire loads (schematic only): each segment's source node ~ 20 um.
CWS0 SA0 VSS 2f
CWS1 SA1 VSS 3f
CWS2 SA2 VSS 5f
.ends gm_aux
