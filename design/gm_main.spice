* gm_main: the main transconductor of the Gilbert cell.
* M1/M2 carry 2 mA each from a 4 mA tail mirrored from VBN; RFP/RFN are terminated by
* 2 x 50 ohm res_high_po to the centre tap VCM_RF, which the bias block's replica sets so that
* the tail keeps its headroom. EN gates the tail mirror's gate (pass to VBN, clamp to VSS).
.subckt gm_main RFP RFN XP XN VCM_RF VBN EN VDD VSS
* Pair: 88 um (22 fingers of 4 um) at L = 0.15 um sits at gm/ID ~ 10 with 2 mA a side
* (22.7 uA/um at tt, Vgs ~ 0.83 V): c1 ~ 20 mS differential, cubic c3/c1 ~ -5 /V^2.
* Minimum L keeps its gate and source-node capacitance (R4) smallest for this gm.
XM1 XP RFP S VSS sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103
XM2 XN RFN S VSS sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103
* Tail: 160 mirror units of 4 um / 0.5 um (25 uA a unit, 6.25 uA/um, gm/ID ~ 11, Vdsat 0.11 V at
* ss_cold to 0.17 V hot): 4 mA from the 100 uA reference (4 units). L = 0.5 um for output
* resistance; 160 fingers. The low Vdsat lets VCM_RF sit low enough that both pairs stay saturated
* through the LO crossings (X dips to ~ 0.35 V at ss_cold).
XMT S TG VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=160 ad=92.8 as=93.96 pd=686.4 ps=695
* Tail-gate switch: pass VBN when EN, clamp to VSS otherwise (power-down: no tail current).
* 8 um (2 fingers): ~ 0.5 kohm against the tail's ~ 2.7 pF of gate, so the gate follows VBN within
* a few ns after the LO starts (2 um left a ~ 7 ns tail in the two-tone window).
XMPS VBN EN TG VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMCL TG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Local inverter for the clamp's gate (minimum devices, static).
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Termination: each side is four res_high_po of w = 5.73 um, l = 2.24 um in parallel
* (~200 ohm each: 59 ohm head + 141 ohm body at 325 ohm/sq), 50 ohm a side to VCM_RF.
XRP1 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP2 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP3 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP4 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN1 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN2 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN3 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN4 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
* Estimated wire loads (schematic only): RF pins ~ 200 um of met3 with the pad route, X nets
* ~ 100 um to the quad, source node ~ 30 um.
CWRP RFP VSS 30f
CWRN RFN VSS 30f
CWXP XP VSS 15f
CWXN XN VSS 15f
CWS S VSS 5f
.ends gm_main
