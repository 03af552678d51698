* Clovane tails
.subckt tails S SA0 SA1 SA2 VBN EN EN0 EN1 EN2 VDD VSS

* main tail: 262 units of 4 um / 0.5 um, 25 uA a unit (6.55 mA)
* The main pair runs 6% denser than the first cut's, which lowers a3/b3 by about 6%: at 6.18 mA the
* trim rounded a3/b3 = 5.58 up to 6 at ss, 1.71 V, 85 C, low passives and refused it.
* Vdsat 0.11 V at ss_cold to 0.17 V hot, so VCM_RF can sit low enough for the LO crossings.
XMT S TG VSS VSS sky130_fd_pr__nfet_01v8 w=1048 l=0.5 nf=262 ad=151.96 as=153.12 pd=1123.98 ps=1132.56
* gate switch: pass VBN when enabled, clamp to VSS otherwise
* 12 um switch against ~ 4 pF of tail gate: settles within a few ns after the LO starts
XMPS VBN EN TG VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMCL TG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* auxiliary tails: 7 units (0.175 mA) for each auxiliary unit, one instance a unit
* segment 0
XT00 SA0 TG0 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPS0 VBN EN0 TG0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL0 TG0 ENB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 ENB0 EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 ENB0 EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* segment 1
XT10 SA1 TG1 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT11 SA1 TG1 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPS1 VBN EN1 TG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL1 TG1 ENB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 ENB1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 ENB1 EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* segment 2
XT20 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT21 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT22 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT23 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPS2 VBN EN2 TG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 TG2 ENB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 ENB2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 ENB2 EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated source routes, core to tails
CWS S VSS 5f
CWS0 SA0 VSS 2f
CWS1 SA1 VSS 3f
CWS2 SA2 VSS 5f
.ends tails
