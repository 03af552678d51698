* Clovane IF load and buffer
.subckt if_load OP ON IFP IFN VBN VBP EN ENBL VDD VSS

* loads: R_L ~ 213 ohm at tt, the first cut's over 1.64 with the pair's current times 1.64, so
* that the load's drop stays and the back end keeps its intercept
XRLP VDD OP VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLN VDD ON VSS sky130_fd_pr__res_high_po w=5.73 l=2.48

* bleeds: 130 PMOS mirror units, 1.08 mA a side (33% of the main pair's current)
* Keep their |Vdsat| (0.13 V at ff_hot) well under the Vsd that the main sweep's high side leaves
* them: a bleed near triode adds its own cubic to the main pair's and moves the trim.
XMBP OP VBG VDD VDD sky130_fd_pr__pfet_01v8 w=1040 l=0.5 nf=260 ad=150.8 as=151.96 pd=1115.4 ps=1123.98
XMBN ON VBG VDD VDD sky130_fd_pr__pfet_01v8 w=1040 l=0.5 nf=260 ad=150.8 as=151.96 pd=1115.4 ps=1123.98

* bleed gate switch: pass VBP when ENBL, clamp to VDD otherwise
* ENBL follows the main tail, because with the auxiliary pair swept alone the bleeds would carry
* all of R_L's current and push OP/ON to the rail. The switch needs its NMOS half: VBP sits 1.2 V
* below VDD at ss_cold, which a PMOS alone cannot pass.
* 12 um halves against ~ 9 pF of bleed gate
XBPS VBP ENBLB VBG VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XBPN VBP ENBL VBG VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XBCL VBG ENBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIP ENBLB ENBL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN ENBLB ENBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IF-pole capacitors, ~ 0.68 pF a side
* With R_L and the drains they set the IF band, lowest at ss_hot where R and C are high, and they
* filter the LO feedthrough. They grew with the current (15 um to 18.4 um), which keeps the IF
* pole where it was and gave the back end 0.25 dB of intercept at tt.
XCP OP VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCN ON VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* followers: lvt, 0.4 mA at 2.1 uA/um (gm/ID ~ 19), body on source
* The low current density keeps Vgs near 0.66 V at ss_cold, so that the sinks keep 0.1 V beyond
* Vdsat at the ends of the test sweeps. 1/gm ~ 120 ohm keeps the output pole well above the IF band.
XMFP VDD OP IFP IFP sky130_fd_pr__nfet_01v8_lvt w=192 l=0.35 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
XMFN VDD ON IFN IFN sky130_fd_pr__nfet_01v8_lvt w=192 l=0.35 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
* sinks: 16 NMOS mirror units, 0.4 mA, Vdsat ~ 0.1 V
XMSP IFP SG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMSN IFN SG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* sink gate switch: pass VBN when EN, clamp to VSS otherwise
XSPS VBN EN SG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCL SG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* keepers: 14 NMOS mirror units (0.35 mA) a side, on with EN and not ENBL
* With the auxiliary pair swept alone they keep current in R_L, so that OP/ON stay 0.1 V below VDD
* when the pair steers most of its current to one side; 12 units left 0.096 V at ss, 1.71 V,
* -40 C with low passives once R_L fell to 213 ohm.
XMKP OP KG VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
XMKN ON KG VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* keeper gate: KEEP = NOR(ENB, ENBL), pass VBN, clamp otherwise
XKNP1 KM ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNP2 KEEP ENBL KM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNN1 KEEP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKNN2 KEEP ENBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKIP KEEPB KEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKIN KEEPB KEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKPS VBN KEEP KG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCL KG KEEPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads: ~ 160 um of met1 on OP/ON, ~ 150 um to the IF pads
CWOP OP VSS 20f
CWON ON VSS 20f
CWIP IFP VSS 20f
CWIN IFN VSS 20f
.ends if_load
