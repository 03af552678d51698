* Clovane test bus
.subckt test_bus IFP IFN ATBP ATBN TG TGB VDD VSS

* transmission gates, IFP/IFN to ATBP/ATBN
* Both devices are lvt (L = 0.35 um, the shortest lvt with a model). The IF levels reach 1.1 V with
* the auxiliary pair swept alone, where standard-Vt gates leave a dead zone (Vtn with body effect
* plus |Vtp| exceeds 1.71 V) and their resistance bends the sweep against the 1 Mohm meter.
* 8 um NMOS with 16 um PMOS: a few kohm at worst
XNP IFP TG ATBP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPP IFP TGB ATBP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNN IFN TG ATBN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPN IFN TGB ATBN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends test_bus
