* Clovane IF load and buffer
.subckt if_load OP ON IFP IFN VBN VBP EN ENBL VDD VSS
* R_L ~ 350 ohm: res_high_po w = 5.73 um, l = 4.88 um (59 ohm head + 291 ohm body at 325 ohm/sq).
XRLP VDD OP VSS sky130_fd_pr__res_high_po w=5.73 l=4.88
XRLN VDD ON VSS sky130_fd_pr__res_high_po w=5.73 l=4.88
* Bleeds: 84 PMOS units (8 um / 0.5 um, 8.3 uA a unit): 0.7 mA a side from VBP (35% of the main
* pair's), |Vdsat| 0.13 V at ff_hot. With 4 um units (|Vdsat| 0.19 V at ff_hot) the main sweep's
* high side left them 0.2 V of Vsd there: their compression inflated the main cubic by ~ 15% and
* the composite at the picked code missed the null by 0.84 of a code step (refused). 0.8 mA
* (tried) lifted OP at ff_hot (R_L lowest) until the bleeds neared triode at the sweep's high
* side, and their cubic pushed the trim's residue to 0.97 of a code step.
XMBP OP VBG VDD VDD sky130_fd_pr__pfet_01v8 w=672 l=0.5 nf=168 ad=97.44 as=98.6 pd=720.7 ps=729.3
XMBN ON VBG VDD VDD sky130_fd_pr__pfet_01v8 w=672 l=0.5 nf=168 ad=97.44 as=98.6 pd=720.7 ps=729.3
* Bleed gate switch: a transmission gate passes VBP when ENBL, a PMOS clamp holds VDD otherwise.
* ENBL follows the main tail: with the auxiliary pair swept alone the bleeds would carry all of
* R_L's current and push OP/ON to the rail.
* VBP sits at 0.47 V at ss_cold, 1.2 V below VDD: a PMOS alone cannot pass it (|Vgs| < |Vt|), and
* the bleeds' gates then floated in normal mode (OP fell to 0.7 V); the NMOS half passes it.
XBPS VBP ENBLB VBG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPN VBP ENBL VBG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBCL VBG ENBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIP ENBLB ENBL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN ENBLB ENBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* IF-pole capacitors: 15 um x 15 um MIM (~ 0.45 pF) a side to VSS (17 um before the bleeds doubled
* their width: their drains add ~ 0.15 pF). With R_L, the drains' and the follower's capacitance,
* and the 0.4 mA follower's own output pole into the IF load and meter, the IF band is 236 MHz at
* ss_hot (R_L highest, capacitors high; if_band) against the 200 MHz limit; the pole also filters
* the LO feedthrough.
XCP OP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCN ON VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Followers: lvt NMOS 192 um / 0.35 um (48 fingers) at 0.4 mA (2.1 uA/um, gm/ID ~ 19), body on
* source. The low density keeps Vgs small (~ 0.66 V at ss_cold), so the sink keeps > 0.1 V beyond
* its Vdsat at the ends of the test sweeps (least 0.25 V, ss_hot; 0.27 V at ss_cold: rf_gain's
* headroom_sink_v); 1/gm ~ 120 ohm keeps its output pole well above the IF band.
XMFP VDD OP IFP IFP sky130_fd_pr__nfet_01v8_lvt w=192 l=0.35 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
XMFN VDD ON IFN IFN sky130_fd_pr__nfet_01v8_lvt w=192 l=0.35 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
* Sinks: 16 NMOS mirror units (4 um / 0.5 um, 25 uA a unit): 0.4 mA, Vdsat ~ 0.1 V.
XMSP IFP SG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMSN IFN SG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* Sink gate switch: pass VBN when EN, clamp to VSS otherwise.
XSPS VBN EN SG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCL SG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Keepers: 6 NMOS mirror units (0.15 mA) a side, on only with the main tail off (EN and not ENBL,
* the auxiliary pair swept alone), so R_L still carries enough current to hold OP/ON at least
* 0.1 V below VDD when the auxiliary pair steers most of its current to one side.
XMKP OP KG VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMKN ON KG VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* keeper gate: KEEP = NOR(ENB, ENBL), pass VBN, clamp otherwise
XKNP1 KM ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNP2 KEEP ENBL KM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNN1 KEEP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKNN2 KEEP ENBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKIP KEEPB KEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKIN KEEPB KEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKPS VBN KEEP KG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCL KG KEEPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Estimated wire loads: load nodes ~ 60 um plus ~ 100 um of met1 from the quad, IF outputs
* ~ 150 um to the pads.
CWOP OP VSS 20f
CWON ON VSS 20f
CWIP IFP VSS 20f
CWIN IFN VSS 20f
.ends if_load
