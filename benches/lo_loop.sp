Clovane LO input-stage loop
.include design/lo_buffer.spice
.include design/core.spice
.include design/bias.spice
.include design/rf_term.spice

vvdd vdd 0 {vdd}

* LO pins at their DC level through 50 ohm
vlop s_lop 0 0
vlon s_lon 0 0
rlop s_lop lop 50
rlon s_lon lon 50

* control as the logic drives it: RUN = 1, HOLD_P = 0
vrun s_run 0 {vdd}
vhold s_hold 0 0
rrun s_run run 1k
rhold s_hold holdp 1k

* lo_buffer rebuilt from its own instances, FB of the LOP path left open
* signoff supplies listed cells only, so this wiring must follow design/lo_buffer.spice.
xc run holdp gp eqs eqbs vdd 0 lo_ctrl
xfp lop x1p fbp x2p run eqs eqbs vdd 0 lo_front
xfn lon x1n fbn x2n run eqs eqbs vdd 0 lo_front
cwx2p x2p 0 5f
cwx2n x2n 0 5f
xpp x2n gp lp vdd 0 lo_phase
xpn x2p vdd ln vdd 0 lo_phase
cwlp lp 0 15f
cwln ln 0 15f

* LON path held 0.3 V off its trip point
* With both paths at their trip points the chain rests with LP = LN = 0, and the X nodes have no
* path through the quad. The offset holds LP high. It lies outside the loop under test.
vofs x1n fbn dc 0.3

* break: closed at DC, open at AC
* The loop sets its own operating point through the inductor, and the source drives R_f's far end
* through the capacitor. L = -V(X1P)/V(FBP) is positive below the dominant pole.
lbrk x1p fbp 1k
cbrk fbp inj 1
vinj inj 0 dc 0 ac 1

* load: the core at its normal operating point, CODE = 4
* RF gates from the replica through the termination, bench tails (main 6.55 mA, segment 2 0.7 mA),
* the idle segments' sources held by 1 Mohm, R_L and 1.08 mA bleeds a side
iiref vdd iref 100u
xbias iref vbn vbp vba vcm_rf vdd 0 vdd 0 bias
xterm rfp rfn vcm_rf 0 rf_term
xcore rfp rfn xp xn s s sa0 sa1 sa2 lp ln op on 0 core
its s 0 6.55m
its2 sa2 0 0.7m
rts0 sa0 0 1meg
rts1 sa1 0 1meg
xrlp vdd op 0 sky130_fd_pr__res_high_po w=5.73 l=2.48
xrln vdd on 0 sky130_fd_pr__res_high_po w=5.73 l=2.48
ibp vdd op 1.08m
ibn vdd on 1.08m

.control
set num_threads=1
save v(x1p) v(fbp) v(xfp.in) v(eqs) v(xp) v(xn) v(s) v(op) v(on) v(lp) v(ln)

* operating point
op
let trip = v(xfp.in)
let eqv = v(eqs)
let pair_vds = v(xp) - v(s)
if v(xn) < v(xp)
  let pair_vds = v(xn) - v(s)
end
let load_v = v(op)
if v(on) < v(op)
  let load_v = v(on)
end
let lp_v = v(lp)
let ln_v = v(ln)
set s_lp = "$&lp_v"
set s_ln = "$&ln_v"
set s_trip = "$&trip"
set s_eq = "$&eqv"
set s_vds = "$&pair_vds"
let tail_v = v(s)
set s_tail = "$&tail_v"
set s_load = "$&load_v"

* loop gain, phase margin where |L| falls through 1
ac dec 40 1k 100g
let lg = -v(x1p)/v(fbp)
let lmag = db(lg)
let lph = 180/pi*cph(lg)
meas ac f_unity when lmag=0 fall=1
meas ac ph_unity find lph at=$&f_unity
meas ac l_dc find lmag at=10k
let pm = 180 + ph_unity
let fu = f_unity/1e6
echo "phase_margin_deg = $&pm"
echo "loop_unity_mhz = $&fu"
echo "loop_dc_db = $&l_dc"
echo "trip_v = $s_trip"
echo "eq_level_v = $s_eq"
echo "lp_v = $s_lp"
echo "ln_v = $s_ln"
echo "core_tail_v = $s_tail"
echo "core_pair_vds_v = $s_vds"
echo "core_load_v = $s_load"
.endc
.end
