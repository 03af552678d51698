Clovane lo_buffer start-up: supply ramp with PD high, PD release at 40 ns, LO drive at the quad
* The supply ramps 0 -> vdd in 20 ns with PD = 1 (RUN = 0), PD falls at 40 ns. The LO runs from t = 0.
* Figures:
*   swing_ratio   smallest per-cycle peak-to-peak of V(LP)-V(LN) over the last 10 LO cycles before
*                 100 ns, over 2*vdd; a cycle whose LP high time (above vdd/2) lies outside 40..60%
*                 of the period counts as 0
*   lo_power_mw   buffer's VDD power, averaged over those 10 whole LO periods
*   edge_ps       10-90% rise of LP (edge_fall_ps: 90-10% fall), last edges before 100 ns
*   cross_frac    level where LP and LN cross, as a share of vdd (the lower of two consecutive crossings)
*   duty_min/max  LP high time over the period, least and most over the 10 cycles
*   pd_ua         buffer's VDD current in power-down with the LO driven (35..39.9 ns)
*   x_min         least V(XP) over the last 5 ns (X biased by the bench's ideal sinks: a rough look)
*   eq_hold_ns    how long the switch across R_f stays closed after RUN rises
.include design/lo_buffer.spice
.include design/quad.spice

* Supply: one ramp; the buffer draws through its own ammeter VMB.
VSUP vdd 0 pwl(0 0 20n {vdd})
VMB vdd vddb 0

* LO: 2.400 GHz, 0.3 V peak a side, 50 ohm a side, 0 V DC.
VLOP lops 0 sin(0 0.3 2.4g)
VLON lons 0 sin(0 -0.3 2.4g)
RLOP lops lop 50
RLON lons lon 50

* Control as logic drives it: PD (tracks the supply ramp, falls at 40 ns, 100 ps edge) through
* 1 kohm into a kit inverter that makes RUN; HOLD_P = 0 (power-down holds LP = LN = 0).
VPD pds 0 pwl(0 0 20n {vdd} 40n {vdd} 40.1n 0)
RPD pds pd 1k
XIRUN pd 0 0 vdd vdd run sky130_fd_sc_hd__inv_2
VHB hbs 0 pwl(0 0 20n {vdd})
RHB hbs hb 1k
XIHOLD hb 0 0 vdd vdd holdp sky130_fd_sc_hd__inv_2

XDUT lop lon lp ln run holdp vddb 0 lo_buffer

* The load: the switching quad, with its pair currents and IF loads as bench elements.
* X: 2.4 mA a side drawn while RUN is high (the tails are off in power-down), softened to zero
* as X nears 0 V like a tail transistor leaving saturation; 100 fF for the pairs' drains.
XQ xp xn lp ln op on 0 quad
BXP xp 0 i = 2.4m*(v(run)/{vdd})*tanh(max(v(xp),0)/0.1)
BXN xn 0 i = 2.4m*(v(run)/{vdd})*tanh(max(v(xn),0)/0.1)
RXP xp 0 100k
RXN xn 0 100k
CXP xp 0 100f
CXN xn 0 100f
* R_L ~ 350 ohm res_high_po a side, with 0.84 mA bleeds (35% of the side current) into OP/ON.
XRLP vdd op 0 sky130_fd_pr__res_high_po_5p73 l=5 mult=1
XRLN vdd on 0 sky130_fd_pr__res_high_po_5p73 l=5 mult=1
BBP vdd op i = 0.84m*(v(run)/{vdd})
BBN vdd on i = 0.84m*(v(run)/{vdd})

.control
set num_threads=1
save v(lp) v(ln) v(vdd) i(vmb) v(xp) v(run) v(xdut.eq)
tran 1.0416667p 100n
let vd = v(vdd)[length(v(vdd))-1]
let v10 = 0.1*vd
let v90 = 0.9*vd
meas tran t_r10 when v(lp)=$&v10 td=98n rise=1
meas tran t_r90 when v(lp)=$&v90 td=$&t_r10 rise=1
meas tran t_f90 when v(lp)=$&v90 td=98n fall=1
meas tran t_f10 when v(lp)=$&v10 td=$&t_f90 fall=1
meas tran t_x1 when v(lp)=v(ln) td=98n cross=1
meas tran t_x2 when v(lp)=v(ln) td=98n cross=2
meas tran v_x1 find v(lp) at=$&t_x1
meas tran v_x2 find v(lp) at=$&t_x2
meas tran i_pd avg i(vmb) from=35n to=39.9n
let vh = 0.5*vd
meas tran t_run when v(run)=$&vh td=39n rise=1
meas tran t_eq when v(xdut.eq)=$&vh td=39n fall=1
meas tran x_min min v(xp) from=95n to=100n
let edge = (t_r90 - t_r10)*1e12
let edgef = (t_f10 - t_f90)*1e12
let cross = v_x1/vd
if v_x2 < v_x1
  let cross = v_x2/vd
end
let pdua = i_pd*1e6
let eqns = (t_eq - t_run)*1e9
set s_eqns = "$&eqns"
set s_edge = "$&edge"
set s_edgef = "$&edgef"
set s_cross = "$&cross"
set s_pd = "$&pdua"
set s_vd = "$&vd"
* Per-cycle figures on a uniform grid of 400 points a period (the tran step), 0 to 100 ns.
linearize v(lp) v(ln) i(vmb)
let vd = $s_vd
let nlast = length(time) - 1
let worst = 100
let dmin = 1
let dmax = 0
let j = 0
while j < 10
  let k1 = nlast - 400*j
  let k0 = k1 - 399
  let d = v(lp)[k0,k1] - v(ln)[k0,k1]
  let pp = vecmax(d) - vecmin(d)
  let duty = mean(v(lp)[k0,k1] gt vd/2)
  if duty < 0.4 | duty > 0.6
    let pp = 0
  end
  if pp/(2*vd) < worst
    let worst = pp/(2*vd)
  end
  if duty < dmin
    let dmin = duty
  end
  if duty > dmax
    let dmax = duty
  end
  let j = j + 1
end
let k0 = nlast - 3999
let pwr = mean(i(vmb)[k0,nlast])*vd*1e3
echo "swing_ratio = $&worst"
echo "lo_power_mw = $&pwr"
echo "edge_ps = $s_edge"
echo "edge_fall_ps = $s_edgef"
echo "cross_frac = $s_cross"
echo "duty_min = $&dmin"
echo "duty_max = $&dmax"
echo "pd_ua = $s_pd"
echo "eq_hold_ns = $s_eqns"
.endc
.end
