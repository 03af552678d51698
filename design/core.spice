* Clovane core
.subckt core RFP RFN XP XN S SA0 SA1 SA2 LP LN OP ON VSS
* No wire loads here: the wiring comes from the extraction of scripts/draw_core.py's layout.

* main pair: 22 x 4 um at minimum L, gm/ID ~ 10 at 2 mA a side
XM1 XP RFP S VSS sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103
XM2 XN RFN S VSS sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103

* auxiliary units: 5 x 4 um at L 0.25, gm/ID ~ 18 at 62.5 uA a side
* Cross-coupled: the RFP device drains into XN. Every unit is its own instance, so that
* mismatch draws stay independent.
* segment 0 (1 unit)
XA00P XN RFP SA0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA00N XP RFN SA0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* segment 1 (2 units)
XA10P XN RFP SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA10N XP RFN SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA11P XN RFP SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA11N XP RFN SA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* segment 2 (4 units)
XA20P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA20N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA21P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA21N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA22P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA22N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA23P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XA23N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* quad: 9 x 4 um at minimum L, least gate charge for the LO buffer
XQ1 OP LP XP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XQ2 ON LN XP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XQ3 ON LP XN VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XQ4 OP LN XN VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
.ends core
