* Clovane tails
.subckt tails SMA SMB SA0 SA1 SA2 XP XN VBN VBA ENA ENB EN0 EN1 EN2 ENRB AUXHALF VDD VSS

* main tail, two halves of 131 units of 4 um / 0.5 um, 25 uA a unit (3.275 mA each, 6.55 mA both)
* The main pair runs 6% denser than the first cut's, which lowers a3/b3 by about 6%: at 6.18 mA the
* trim rounded a3/b3 = 5.58 up to 6 at ss, 1.71 V, 85 C, low passives and refused it.
* Vdsat 0.11 V at ss_cold to 0.17 V hot, so VCM_RF can sit low enough for the LO crossings.
* half A, on in every mode
XMTA SMA TGA VSS VSS sky130_fd_pr__nfet_01v8 w=524 l=0.5 nf=131 ad=76.56 as=76.56 pd=566.28 ps=566.28
* gate switch: pass VBN when enabled, clamp to VSS otherwise
* 12 um switch against ~ 2 pF of tail gate: settles within a few ns after the LO starts
XMPA VBN ENA TGA VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMCA TGA OFFA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPA OFFA ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINA OFFA ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half B, off in the low-power and low-gain modes
XMTB SMB TGB VSS VSS sky130_fd_pr__nfet_01v8 w=524 l=0.5 nf=131 ad=76.56 as=76.56 pd=566.28 ps=566.28
XMPB VBN ENB TGB VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMCB TGB OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPB OFFB ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINB OFFB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* auxiliary tails: 7 units (0.175 mA) for each auxiliary unit, one instance a unit
* Their gates come from VBA, which halves in the modes that run half A alone, so that the null
* code stays near the nominal mode's.
* Gate switches of 1, 2 and 4 um follow the segments' 1:2:4: with 1 um on segment 2 its current
* took 37 ns to follow a HALF change at ss_cold.
* segment 0
XT00 SA0 TG0 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPS0 VBA EN0 TG0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL0 TG0 OFF0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 OFF0 EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 OFF0 EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* segment 1
XT10 SA1 TG1 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT11 SA1 TG1 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPS1 VBA EN1 TG1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL1 TG1 OFF1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 OFF1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 OFF1 EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* segment 2
XT20 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT21 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT22 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XT23 SA2 TG2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPS2 VBA EN2 TG2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL2 TG2 OFF2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 OFF2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 OFF2 EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* quad sinks: 20 main-tail units (0.5 mA) from each X node, on in the low-gain mode alone
* With half A alone the quad carries half its nominal current, and its switching product against the
* X current rises as the current falls. The sinks put 0.5 mA more through the quad without raising
* the transconductor's gain; R_C in if_load keeps the load nodes where they were.
* They stay on in every test sweep of the mode: with the auxiliary pair swept alone, R_C would
* otherwise leave the keepers too little drop (0.083 V below VDD at tt).
XSXP SXP TGX VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XSXN SXN TGX VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* series switches to X, ~ 120 ohm (60 mV at 0.5 mA)
* Keep them small: wired straight to X, the sinks' drains cost the nominal mode's back end 0.14 dB
* of intercept at ss_hot through X's capacitance.
XSWP XP SXE SXP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.74
XSWN XN SXE SXN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.74
* SXE = ENRB and AUXHALF (the low-gain mode): NAND and inverter
XSXA1 SXEB ENRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXA2 SXEB AUXHALF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXB1 SXEB ENRB SXS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXB2 SXS AUXHALF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXIP SXE SXEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXIN SXE SXEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sink gate: pass VBN with SXE, clamp to VSS otherwise
XPSX VBN SXE TGX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLX TGX SXEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated source routes, core to tails
CWSA SMA VSS 5f
CWSB SMB VSS 5f
CWS0 SA0 VSS 2f
CWS1 SA1 VSS 3f
CWS2 SA2 VSS 5f
.ends tails
