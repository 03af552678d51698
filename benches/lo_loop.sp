Clovane lo_buffer input-stage loop: AC loop gain of S1 (LOP path), broken at its feedback resistor
* lo_buffer is rebuilt here from its own parts, the same instances as in design/lo_buffer.spice
* (lo_ctrl, two lo_front, two lo_phase, the X2 wire loads), with one change: the feedback end FB of
* the LOP path's input stage is not tied to its output X1P but closed through a break, a 1 kH
* inductor (DC closed: the loop sets its own operating point) and a 1 F capacitor to the test source
* (AC open: the source drives R_f and the switch's far end). Loop gain L = -V(X1P)/V(FBP), so that
* L is positive below the dominant pole; phase margin = 180 + arg(L) where |L| falls through 1.
* RUN = 1 (EQ = 0: the switch across R_f is open), the LO sources at their 0 V DC level through
* 50 ohm, the quad and its DC bias as in the start-up bench.
* Figures: phase_margin_deg, loop_unity_mhz, loop_dc_db, trip_v (S1's input operating point),
* eq_level_v (the switch enable, 0 V: open). Nodes avoid the name eq, an operator in ngspice expressions.
* Not modelled: the AC load that R_f puts on X1P (50 kohm against S1's few-kohm output).
.include design/lo_buffer.spice
.include design/quad.spice

VSUP vdd 0 {vdd}

* LO pins at their DC level through the source's 50 ohm.
VLOP lops 0 0
VLON lons 0 0
RLOP lops lop 50
RLON lons lon 50

* Control through 1 kohm and kit inverters, as logic drives it: PD = 0 (RUN = 1), HOLD_P = 0.
VPD pds 0 0
RPD pds pd 1k
XIRUN pd 0 0 vdd vdd run sky130_fd_sc_hd__inv_2
VHB hbs 0 {vdd}
RHB hbs hb 1k
XIHOLD hb 0 0 vdd vdd holdp sky130_fd_sc_hd__inv_2

* lo_buffer's instances, FB of the LOP path broken.
XC run holdp gp eqs eqbs vdd 0 lo_ctrl
XFP lop x1p fbp x2p run eqs eqbs vdd 0 lo_front
XFN lon x1n x1n x2n run eqs eqbs vdd 0 lo_front
CWX2P x2p 0 5f
CWX2N x2n 0 5f
XPP x2n gp lp vdd 0 lo_phase
XPN x2p vdd ln vdd 0 lo_phase

* The break.
LBRK x1p fbp 1k
CBRK fbp inj 1
VINJ inj 0 dc 0 ac 1

* The load: the quad with its DC bias (pair currents and IF loads as bench elements).
XQ xp xn lp ln op on 0 quad
IXP xp 0 2.4m
IXN xn 0 2.4m
CXP xp 0 100f
CXN xn 0 100f
XRLP vdd op 0 sky130_fd_pr__res_high_po_5p73 l=5 mult=1
XRLN vdd on 0 sky130_fd_pr__res_high_po_5p73 l=5 mult=1
IBP vdd op 0.84m
IBN vdd on 0.84m

.control
set num_threads=1
save v(x1p) v(fbp) v(xfp.in) v(eqs)
op
let trip = v(xfp.in)
let eqv = v(eqs)
set s_trip = "$&trip"
set s_eq = "$&eqv"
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
.endc
.end
