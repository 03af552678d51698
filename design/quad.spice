* quad: the switching quad of the double-balanced Gilbert cell.
* LP high steers XP to OP and XN to ON; LN high steers them crosswise. The LO phases overlap
* (both high near each crossing, at >= 0.7*VDD), so X always has a path and the pairs stay saturated.
* Size: 36 um a device (9 fingers of 4 um, L = 0.15 um minimum for the least charge a volt):
* at 2.4 mA a side and Vgs - Vt ~ 0.15 V it drops little headroom when on, while its gate load
* (~2 x 55 fF a phase) keeps the LO buffer within its 7 mW budget.
* Junction areas from sizing/junctions.py 36 9.
.subckt quad XP XN LP LN OP ON VSS
XM1 OP LP XP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM2 ON LN XP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM3 ON LP XN VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM4 OP LN XN VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
* Estimated wire loads (schematic only; removed once the core is drawn and extracted):
* LO gate nets ~ 150 um of met2 each, outputs ~ 100 um of met1.
CWLP LP VSS 15f
CWLN LN VSS 15f
CWOP OP VSS 10f
CWON ON VSS 10f
.ends quad
