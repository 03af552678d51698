* test_bus: two transmission gates route IFP/IFN to the analogue test bus ATBP/ATBN in test mode.
* The IF levels span 0.45-1.1 V over the test selections (highest with the auxiliary pair alone,
* when R_L carries little current). Standard-Vt devices leave a dead zone there (Vtn with body
* effect plus |Vtp| exceeds the 1.71 V supply), where Ron reaches the meter's 1 Mohm and bends the
* sweep, so both devices are lvt (L = 0.35 um, the shortest lvt with a model).
* 8 um lvt NMOS with 16 um lvt PMOS: a few kohm at worst against the 1 Mohm meter.
.subckt test_bus IFP IFN ATBP ATBN TG TGB VDD VSS
XNP IFP TG ATBP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPP IFP TGB ATBP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNN IFN TG ATBN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPN IFN TGB ATBN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends test_bus
