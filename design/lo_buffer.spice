* Clovane LO buffer

*-------------------------------------------------------------------------------------------------
* lo_front: coupling capacitor, self-biased S1 and its copy S2
* FB is the far end of R_f and its switch: lo_buffer ties it to X1, and the loop bench breaks the
* loop there.
.subckt lo_front LO X1 FB X2 RUN EQ EQB VDD VSS
* estimated wire load: ~ 100 um of met3 from the pin
CWLO LO VSS 10f
* C_c ~ 0.5 pF: 133 ohm at 2.4 GHz against S1's ~ 30 fF, so that IN keeps ~ 0.59 V of the pin's
* 0.6 V peak-to-peak
XCC LO IN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
* R_f ~ 21 kohm holds IN at S1's trip point
* With C_c it sets the loop's dominant pole (~ 14 MHz, unity gain ~ 140 MHz, well below S1's
* output pole) and an 11 ns time constant for what the switch leaves after release.
XRF FB IN VSS sky130_fd_pr__res_high_po_0p35 l=20 mult=1
* switch across R_f, closed while EQ = 1
* The 3 um PMOS carries it near VDD in power-down and charges C_c's inner plate after the ramp.
XMTN FB EQ IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP FB EQB IN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* S1: NAND2(IN, RUN) at its own trip point, 0.74 to 0.85 V over the corners
* lvt input NMOS: standard thresholds leave ~ 0.3 V of overdrive at ss, -40 C
* 2 um N / 4 um P: enough gain into S2 at ss, -40 C (the class-A current grows with W)
XM1N X1 IN A1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Footer, gate RUN: 3x the input NMOS, so that it degenerates it little (a PMOS header in series
* with the input PMOS, tried first, cost too much gain at ss, -40 C).
XM1F A1 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM1P X1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* Power-down pull-up: X1 (and, through the closed switch, IN) to VDD; 3 um so that C_c's inner
* plate settles near VDD within ~15 ns of the supply ramp (its charging current is VDD current).
XM1U X1 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* S2: a copy of S1, so that its trip point equals S1's output level (50% duty)
XM2N X2 X1 A2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2F A2 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2P X2 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2U X2 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends lo_front

*-------------------------------------------------------------------------------------------------
* lo_phase: S3 to S7 of one phase, a taper of ~ 3x a stage into the quad's ~ 80 fF
* The phases overlap on purpose: the gates towards an output rise are sized strong, so that each
* phase rises early and falls late and X keeps a path through every crossing.
.subckt lo_phase A G Y VDD VSS
* S3: NAND2(A, G), the LO on the NMOS next to the output
* 7 um PMOS against two stacked 4 um NMOS make the rise the fast edge and set most of the overlap.
* L = 0.18 on the PMOS that stand off the full supply in power-down (S3, S5, S7)
XM3PA Y3 A VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3PB Y3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3NA Y3 A N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3NB N3 G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S4: 4 um NMOS against 10 um PMOS, near balance
XM4P Y4 Y3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4N Y4 Y3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S5: 16 um PMOS against 4 um NMOS, a fast rise into S6
XM5P Y5 Y4 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM5N Y5 Y4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S6: 12 um NMOS for the LP rise, 28 um PMOS, into S7's ~ 150 fF of gate
XM6P Y6 Y5 VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XM6N Y6 Y5 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* estimated wire load: ~ 50 um of met1 over S7's fingers
CWY6 Y6 VSS 5f
* S7: 68 um PMOS for a 39 ps rise into the quad at ss, -40 C, 12 um NMOS for a 35 ps fall
XM7P Y Y6 VDD VDD sky130_fd_pr__pfet_01v8 w=68 l=0.18 nf=8 ad=9.86 as=12.32 pd=70.32 ps=87.9
XM7N Y Y6 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends lo_phase

*-------------------------------------------------------------------------------------------------
* lo_ctrl: kit standard cells and an RC delay
* GP = NAND(RUNB, HOLD_P) gates LP's S3. EQ = NAND(RUN, RUN delayed) holds the switch across R_f
* closed while RUN = 0 and for ~ 3.3 ns after it rises (4.5 ns at ss, -40 C; 2.6 ns at ff, 85 C).
* An RC makes the delay: a chain of kit delay cells cost ~ 40% of every transient's CPU time.
.subckt lo_ctrl RUN HOLD_P GP EQ EQB VDD VSS
XIRB RUN VSS VSS VDD VDD RUNB sky130_fd_sc_hd__inv_1
XGP RUNB HOLD_P VSS VSS VDD VDD GP sky130_fd_sc_hd__nand2_1
* R_D ~ 21 kohm and C_D ~ 0.17 pF: tau ~ 3.6 ns
XRD RUN D VSS sky130_fd_pr__res_high_po_0p35 l=20 mult=1
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mult=1
* squaring pair: its input's slow edge draws crowbar current for ~ 1 ns at each PD release only
XDA D VSS VSS VDD VDD DB sky130_fd_sc_hd__inv_1
XDB DB VSS VSS VDD VDD DS sky130_fd_sc_hd__inv_1
XEQ RUN DS VSS VSS VDD VDD EQ sky130_fd_sc_hd__nand2_1
XEQB EQ VSS VSS VDD VDD EQB sky130_fd_sc_hd__inv_1
.ends lo_ctrl

*-------------------------------------------------------------------------------------------------
.subckt lo_buffer LOP LON LP LN RUN HOLD_P VDD VSS
XC RUN HOLD_P GP EQ EQB VDD VSS lo_ctrl
XFP LOP X1P X1P X2P RUN EQ EQB VDD VSS lo_front
XFN LON X1N X1N X2N RUN EQ EQB VDD VSS lo_front
* estimated wire loads: ~ 60 um of met1 from S2 to each phase
CWX2P X2P VSS 5f
CWX2N X2N VSS 5f
XPP X2N GP LP VDD VSS lo_phase
XPN X2P VDD LN VDD VSS lo_phase
* estimated wire loads: ~ 150 um of met2 to the quad's gates
CWLP LP VSS 15f
CWLN LN VSS 15f
.ends lo_buffer
