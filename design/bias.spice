* Clovane bias
.subckt bias IREF VBN VBP VBA VCM_RF EN HALF VDD VSS

* Each line that drives heavy gates runs at 0.4 mA, so that it slews its gate charge within a few
* ns of power-down release.

* reference diode: 4 NMOS mirror units (4 um / 0.5 um), 25 uA each
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* VBPI: 16 NMOS units sink 0.4 mA from a 48-unit PMOS diode
* PMOS mirror unit 8 um / 0.5 um, 8.3 uA, |Vdsat| 0.12 to 0.14 V
XMNI VBPI IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMPI VBPI VBPI VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=96 ad=55.68 as=56.84 pd=411.8 ps=420.4

* VBN: 48 PMOS units into a 16-unit NMOS diode
XMPN VBND VBPI VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=96 ad=55.68 as=56.84 pd=411.8 ps=420.4
XMND VBND VBND VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* 250 ohm and 1.8 pF against the tails' kick-back when the LO starts
XRF VBND VBN VSS sky130_fd_pr__res_high_po w=5.73 l=3.37
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBA for the auxiliary tails: 24 PMOS units into an 8-unit NMOS diode, VBN's density at 0.2 mA
* Their 49 units of gate are light, and kick the diode back no harder than the main tails kick VBN
* through its filter, so VBA has none.
XMPA VBA VBPI VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
XMNA VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* HALF: a 4-unit sink on VBND takes half of the diode's current, so every auxiliary tail carries half
* The PMOS side stays on: a gate switch there would kick VBPI, and so VBN and VCM_RF, at each mode
* change, and an NMOS switch in its drain could not pass VBA at ss_cold.
XMNH SINK VBND VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSH VBA HALF SINK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP for the bleeds alone
* It has its own 0.4 mA diode, so that the bleeds' ~ 6 pF of gate does not hold up VBPI and the
* replica.
XMNB VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=96 ad=55.68 as=56.84 pd=411.8 ps=420.4

* VCM_RF replica: 44 PMOS units (0.37 mA) into four pair fingers at the main pair's density
* The four 2.44 kohm in parallel put VCM_RF at Vgs + 0.23 V, so that the main tail keeps 0.2 V of Vds.
* With the main pair at 6.55 mA the tail lost 5 mV of its least margin through the LO crossings at
* tt: 9.6 um bodies instead of 9 um raise VCM_RF by about 12 mV and give it back.
XMPR VCM_RF VBPI VDD VDD sky130_fd_pr__pfet_01v8 w=352 l=0.5 nf=88 ad=51.04 as=52.2 pd=377.5 ps=386.1
XMNR VCM_RF VCM_RF VSR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRT1 VSR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XRT2 VSR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XRT3 VSR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XRT4 VSR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
* centre-tap decoupling, ~ 4.6 pF
* The pairs' gates feed 2·f_LO back into the centre tap: with 1.8 pF the 34-finger pair left
* 11 to 15.5 mV of ripple on VCM_RF at sf, 1.71 V; 4.6 pF keeps it near 7 mV at worst.
XCV VCM_RF VSS sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* power-down clamps: NMOS lines to VSS, PMOS lines to VDD
XCLI IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLD VBND ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLA VBA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLQ VBPI EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
