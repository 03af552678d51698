* Clovane core
.subckt core RFP RFN XP XN SMA SMB SA0 SA1 SA2 LP LN OP ON VSS
* No wire loads here: the wiring comes from the extraction of scripts/draw_core.py's layout.

* main pair: 34 x 4 um at minimum L, gm/ID ~ 10 at 3.3 mA a side
* 1.55 times the first cut's width and 1.64 times its current, so that the pair's input noise
* falls as 1/I. Two equal halves of 17 fingers a device on their own sources, so that a mode can
* run half A alone; their source columns alternate along both rows of the layout, so that either
* half alone keeps the common centroid.
* half A
XM1A XP RFP SMA VSS sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XM2A XN RFN SMA VSS sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
* half B
XM1B XP RFP SMB VSS sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XM2B XN RFN SMB VSS sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22

* auxiliary units: 7 x 4 um at L 0.25, gm/ID ~ 18 at 87.5 uA a side
* Seven fingers keep a3/b3 near 4.0 at tt with the main pair at 6.55 mA (code 4); eight would
* take it to about 3.5.
* Cross-coupled: the RFP device drains into XN. Every unit is its own instance, so that
* mismatch draws stay independent.
* segment 0 (1 unit)
XA00P XN RFP SA0 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA00N XP RFN SA0 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
* segment 1 (2 units)
XA10P XN RFP SA1 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA10N XP RFN SA1 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA11P XN RFP SA1 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA11N XP RFN SA1 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
* segment 2 (4 units)
XA20P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA20N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA21P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA21N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA22P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA22N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA23P XN RFP SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XA23N XP RFN SA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32

* quad: 13 x 4 um at minimum L, the main pair's current at the first cut's density
* With 9 fingers at 3 mA a side its Vgs took X down by 60 mV: the main pair's cubic grew at ss_hot
* until the trim refused (composite residue 0.81 step), and CG fell 0.6 dB at ss_cold. The LO
* buffer is left as it was, because its last stages at 1.5 times lowered the back end's intercept.
XQ1 OP LP XP VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
XQ2 ON LN XP VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
XQ3 ON LP XN VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
XQ4 OP LN XN VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
.ends core
