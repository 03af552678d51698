* bias: the reference diode, the NMOS (VBN) and PMOS (VBP) bias lines, the VCM_RF replica,
* and the power-down clamps. IREF = 100 uA from the bench (a shared reference).
* EN low: IREF and VBN are clamped to VSS (every NMOS mirror off), VBP to VDD (every PMOS
* mirror off); the reference current then flows to VSS through the clamp, none from VDD.
.subckt bias IREF VBN VBP VCM_RF EN VDD VSS
* Reference diode: 4 mirror units of 4 um / 0.5 um (the unit all NMOS mirrors share), 25 uA a
* unit (6.25 uA/um, gm/ID ~ 11 at tt): the main tail's Vdsat is 0.11 to 0.16 V over the corners,
* where 2 um units (12.5 uA/um) gave 0.15 to 0.22 V and forced a VCM_RF that left the pairs too
* little Vds through the LO crossings.
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* VBN: 250 ohm res_high_po (w = 5.73 um: 59 ohm head + 191 ohm body) from the diode and a 1.8 pF
* MIM. The line holds ~ 7 pF of mirror gates (4 um units); the LO's kick-back through the tails'
* Cgd shifts it by ~ 15 mV when the LO starts. With a 10 kohm filter it settled with ~ 40 ns, into
* the two-tone window (a -47 dBc floor at 20 MHz); with 1 kohm and the 2 um tail-gate switch it
* still settled with ~ 12 ns against the 4 um units' gates (-58 dBc floor, tt); 250 ohm and an 8 um
* switch give -83 dBc.
XRF IREF VBN VSS sky130_fd_pr__res_high_po w=5.73 l=3.37
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* PMOS line: a 4-unit NMOS sinks 100 uA from the PMOS diode. PMOS mirror unit: 8 um / 0.5 um
* (two 4 um fingers), 8.3 uA a unit (~ 1.04 uA/um, gm/ID ~ 13, |Vdsat| 0.12 to 0.14 V over the
* corners): the low Vdsat keeps the load's bleeds saturated over the whole IF swing (a bleed near
* triode was the load's main cubic). The diode is 12 units.
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
* VCM_RF replica: a PMOS of 11 units gives 92 uA to one 4 um / 0.15 um finger of the main pair,
* the current a pair finger carries (2 mA / 22); its source sits on ~ 2.3 kohm (res_high_po,
* w = 1.41 um, l = 9 um), so VCM_RF = Vgs(pair) + ~ 0.2 V: the main tail keeps 0.20 V of Vds at
* every corner (Vdsat 0.11 V at ss_cold to 0.16 V at ff_hot), and the pairs' sources sit low
* enough that both stay saturated when X dips through the LO crossings (0.34 V at ss_cold). With
* 2.7 kohm (0.24 V) both pairs met triode at each crossing at ss_cold, and the RF gain fell 3.2 dB
* short of the test-mode prediction there.
XMPR VCM_RF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=0.5 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103
XMNR VCM_RF VCM_RF VSR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT VSR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9
* VCM_RF decoupling: 1.8 pF MIM holds the termination's centre tap at RF.
XCV VCM_RF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Power-down clamps (EN low): NMOS on IREF and VBN, PMOS on VBP. 2 um NMOS: ~ 0.1 V at 100 uA.
XCLI IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Local inverter for the NMOS clamps (minimum devices, static).
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
