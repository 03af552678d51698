* bias: the reference diode, the NMOS (VBN) and PMOS (VBP) bias lines, the VCM_RF replica,
* and the power-down clamps. IREF = 100 uA from the bench (a shared reference).
* EN low: IREF and VBN are clamped to VSS (every NMOS mirror off), VBP to VDD (every PMOS
* mirror off); the reference current then flows to VSS through the clamp, none from VDD.
.subckt bias IREF VBN VBP VCM_RF EN VDD VSS
* Reference diode: 4 mirror units of 2 um / 0.5 um (the unit all NMOS mirrors share), 25 uA a unit.
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* VBN: 1 kohm res_high_po (w = 1.41 um) from the diode and a 1.8 pF MIM. The line holds ~ 3.6 pF
* of mirror gates; the LO's kick-back through the tails' Cgd shifts it by ~ 20 mV when the LO
* starts, and with a 10 kohm filter it settled with ~ 40 ns, into the two-tone window (a -47 dBc
* floor at 20 MHz). 1 kohm and the diode's own ~ 1 kohm settle it within ~ 7 ns.
XRF IREF VBN VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* PMOS line: a 4-unit NMOS sinks 100 uA from the PMOS diode. PMOS mirror unit: 4 um / 0.5 um,
* 8.3 uA a unit (~ 2.1 uA/um, gm/ID ~ 10, Vsg ~ 1.05 V at tt): the low Vdsat keeps the load's
* bleeds saturated over the whole IF swing (a bleed near triode was the load's main cubic).
* The diode is 12 units.
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* VCM_RF replica: a PMOS of 11 units gives 92 uA to one 4 um / 0.15 um finger of the main pair,
* the current a pair finger carries (2 mA / 22); its source sits on 2.7 kohm (res_high_po,
* w = 1.41 um), so VCM_RF = Vgs(pair) + 0.24 V: the main tail keeps ~ 0.24 V of Vds (Vdsat 0.14
* to 0.22 V over the corners), and the auxiliary pair, whose source sits higher (less overdrive),
* keeps what it can of its Vds (0.33 V here left it in triode at ss_cold).
XMPR VCM_RF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
XMNR VCM_RF VCM_RF VSR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT VSR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.7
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
