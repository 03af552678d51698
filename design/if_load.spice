* Clovane IF load and buffer
.subckt if_load OP ON IFP IFN VBN VBP EN ENBLA ENBLB ENRB ENKEEP AUXHALF VDD VSS

* loads: R_L ~ 213 ohm at tt, the first cut's over 1.64 with the pair's current times 1.64, so
* that the load's drop stays and the back end keeps its intercept
* R_L is R_A in parallel with R_B, each two of the 213 ohm units in series, so that R_A || R_B
* equals R_L at every corner
XRLA1P VDD MIDAP VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLA2P MIDAP OP VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLA1N VDD MIDAN VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLA2N MIDAN ON VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLB1P RBP MIDBP VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLB2P MIDBP OP VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLB1N RBN MIDBN VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLB2N MIDBN ON VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
* R_B switches at the VDD end, on with ENRB: 10 ohm at ss_hot, which lowers OP by about 6 mV
* No wider: in mode 01 their drain still loads OP through R_B at the IF pole, and 600 um took
* the mixer's pole there from 181 to 173 MHz at ss_hot with half the capacitor switched.
XSBP RBP RBG VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.6
XSBN RBN RBG VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.6
* RBG = not ENRB, 4 um PMOS against ~ 1 pF of switch gate
XRIP RBG ENRB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRIN RBG ENRB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_C: three R_L units in series (~ 640 ohm) a side, in parallel with R_L in the low-gain mode alone
* The quad sinks add 0.5 mA to the load's drop there; R_C gives the quad its headroom back.
XRLC1P RCP MIDC1P VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLC2P MIDC1P MIDC2P VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLC3P MIDC2P OP VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLC1N RCN MIDC1N VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLC2N MIDC1N MIDC2N VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
XRLC3N MIDC2N ON VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
* R_C switches at the VDD end: ~ 80 ohm at ss_hot
* At 200 um their drains, seen through R_C, took the low-power mode's IF pole at ss_hot from 225
* to 211 MHz.
XSCRP RCP RCG VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=7.54 pd=51.48 ps=55.1
XSCRN RCN RCG VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=7.54 pd=51.48 ps=55.1
* RCG = not (ENRB and AUXHALF): low in the low-gain mode, in every test sweep too, so that the
* trim sees the main and auxiliary sweeps through the same load
XRCP1 RCG ENRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCP2 RCG AUXHALF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCN1 RCG ENRB RCS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCN2 RCS AUXHALF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleeds: two halves of 65 PMOS mirror units, 1.08 mA a side together (33% of the main pair's current)
* Keep their |Vdsat| (0.13 V at ff_hot) well under the Vsd that the main sweep's high side leaves
* them: a bleed near triode adds its own cubic to the main pair's and moves the trim.
* Each half follows its main tail half, so that the bleeds take the same share in every mode.
XMBPA OP VGA VDD VDD sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=130 ad=75.4 as=76.56 pd=557.7 ps=566.28
XMBNA ON VGA VDD VDD sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=130 ad=75.4 as=76.56 pd=557.7 ps=566.28
XMBPB OP VGB VDD VDD sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=130 ad=75.4 as=76.56 pd=557.7 ps=566.28
XMBNB ON VGB VDD VDD sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=130 ad=75.4 as=76.56 pd=557.7 ps=566.28

* bleed gate switches: pass VBP when enabled, clamp to VDD otherwise
* The enables follow the main tail halves, because with the auxiliary pair swept alone the bleeds
* would carry all of R_L's current and push OP/ON to the rail. The switch needs its NMOS half: VBP
* sits 1.2 V below VDD at ss_cold, which a PMOS alone cannot pass.
* 12 um halves against ~ 4.5 pF of bleed gate each
* half A
XBPSA VBP OFFBLA VGA VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XBPNA VBP ENBLA VGA VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XBCLA VGA ENBLA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIPA OFFBLA ENBLA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBINA OFFBLA ENBLA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half B
XBPSB VBP OFFBLB VGB VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XBPNB VBP ENBLB VGB VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XBCLB VGB ENBLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIPB OFFBLB ENBLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBINB OFFBLB ENBLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IF-pole capacitors, ~ 0.68 pF a side, switched out with R_B
* With R_L and the drains they set the IF band, lowest at ss_hot where R and C are high, and they
* filter the LO feedthrough. They grew with the current (15 um to 18.4 um), which keeps the IF
* pole where it was and gave the back end 0.25 dB of intercept at tt.
* The capacitor is only about half of OP's 1.4 pF, so with R_L doubled in mode 01 switching out
* half of it left the pole at 173 MHz at ss_hot: the whole capacitor goes out with R_B.
XCP OP CBP sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCN ON CBN sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
* bottom-plate switches, on with ENRB: ~ 15 ohm
* At 24 um their 45 ohm in series with the capacitor let through enough LO feedthrough to take the
* back end's intercept at tt from +13.11 to +12.95 dBm; 72 um gives +13.09 dBm.
XSCP CBP ENRB VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8
XSCN CBN ENRB VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8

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
XSCL SG OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP OFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN OFF EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* keepers: 14 NMOS mirror units (0.35 mA) a side, on with ENKEEP (main pair off)
* With the auxiliary pair swept alone they keep current in R_L, so that OP/ON stay 0.1 V below VDD
* when the pair steers most of its current to one side; 12 units left 0.096 V at ss, 1.71 V,
* -40 C with low passives once R_L fell to 213 ohm.
XMKP OP KG VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
XMKN ON KG VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* keeper gate: pass VBN with ENKEEP, clamp otherwise
XKIP KEEPB ENKEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKIN KEEPB ENKEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKPS VBN ENKEEP KG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCL KG KEEPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads: ~ 160 um of met1 on OP/ON, ~ 150 um to the IF pads
CWOP OP VSS 20f
CWON ON VSS 20f
CWIP IFP VSS 20f
CWIN IFN VSS 20f
.ends if_load
