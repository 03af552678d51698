Clovane start-up
.include design/clovane.spice
.param lo_amp=0.3 lo_f=2.4e9

* Every source holds its final level as its DC value, so that the .op below is the normal-mode
* operating point, while the transient starts from the ramp's 0 V.

* supply and reference, ramped together
vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vref_sup vref_sup 0 dc {vdd} pwl(0 0 20n {vdd})
iiref vref_sup iref dc 100u pwl(0 0 20n 100u)
rref vref_sup iref 1meg

* LO from t = 0
vlop s_lop 0 sin(0 {lo_amp} {lo_f} 0 0 0)
vlon s_lon 0 sin(0 {-lo_amp} {lo_f} 0 0 0)
rlop s_lop lop 50
rlon s_lon lon 50

* RF: floating source, no capacitor to ground
* A bench capacitor here would hold VCM_RF near 0 V for about 1 us after release.
rsp rfp s_rfp 50
vrf s_rfp s_rfn 0
rsn s_rfn rfn 50

* next stage and meter
rifd ifp ifn 10k
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rmp atbp 0 1meg
rmn atbn 0 1meg
cmp atbp 0 2p
cmn atbn 0 2p

* control: PD high through the ramp, falls at 40 ns; normal mode, MODE = 00, CODE = 4
vrstn s_rstn 0 dc {vdd} pwl(0 0 20n {vdd})
vpd s_pd 0 dc 0 pwl(0 0 20n {vdd} 40n {vdd} 40.1n 0)
vlow s_low 0 0
vcode2 s_code2 0 dc {vdd} pwl(0 0 20n {vdd})
rrstn s_rstn rstn 1k
rpd s_pd pd 1k
rtm s_low tm 1k
rtsel1 s_low tsel1 1k
rtsel0 s_low tsel0 1k
rcode2 s_code2 code2 1k
rcode1 s_low code1 1k
rcode0 s_low code0 1k
rmode1 s_low mode1 1k
rmode0 s_low mode0 1k

xdut vdd 0 rfp rfn lop lon ifp ifn atbp atbn iref rstn pd tm tsel1 tsel0 code2 code1 code0 mode1 mode0
+ clovane

.control
set num_threads=1
save v(xdut.lp) v(xdut.ln) v(vdd) v(xdut.xp) v(xdut.xn) v(xdut.sma) v(xdut.vcm_rf) v(xdut.lo_run) v(xdut.xlo.eq) @m.xdut.xtails.xmta.msky130_fd_pr__nfet_01v8[vdsat]

* VCM_RF at DC
op
let vcm_dc = v(xdut.vcm_rf)
set s_vcm_dc = "$&vcm_dc"

* 200 points a period on the linearised grid, steps of at most 5 ps
tran 2.0833333p 100n 0 5p
let vd = v(vdd)[length(v(vdd))-1]
let t_last = 100n - 10/2.4g

* edges and crossing, last ones before 100 ns
let v10 = 0.1*vd
let v90 = 0.9*vd
meas tran t_r10 when v(xdut.lp)=$&v10 td=98n rise=1
meas tran t_r90 when v(xdut.lp)=$&v90 td=$&t_r10 rise=1
meas tran t_f90 when v(xdut.lp)=$&v90 td=98n fall=1
meas tran t_f10 when v(xdut.lp)=$&v10 td=$&t_f90 fall=1
meas tran t_x1 when v(xdut.lp)=v(xdut.ln) td=98n cross=1
meas tran t_x2 when v(xdut.lp)=v(xdut.ln) td=98n cross=2
meas tran v_x1 find v(xdut.lp) at=$&t_x1
meas tran v_x2 find v(xdut.lp) at=$&t_x2
let edge = (t_r90 - t_r10)*1e12
let edgef = (t_f10 - t_f90)*1e12
let cross = v_x1/vd
if v_x2 < v_x1
  let cross = v_x2/vd
end

* hold of the switch across R_f after RUN rises
let vh = 0.5*vd
meas tran t_run when v(xdut.lo_run)=$&vh td=39n rise=1
meas tran t_eq when v(xdut.xlo.eq)=$&vh td=39n fall=1
let eqns = (t_eq - t_run)*1e9

* VCM_RF, tail headroom and X over the last 10 cycles
let vcm_dc = $s_vcm_dc
meas tran vcm_avg avg v(xdut.vcm_rf) from=$&t_last to=100n
meas tran vcm_lo min v(xdut.vcm_rf) from=$&t_last to=100n
meas tran vcm_hi max v(xdut.vcm_rf) from=$&t_last to=100n
let vcm_dev = 1e3*abs(vcm_hi - vcm_dc)
if abs(vcm_lo - vcm_dc) > abs(vcm_hi - vcm_dc)
  let vcm_dev = 1e3*abs(vcm_lo - vcm_dc)
end
let tail_room = v(xdut.sma) - @m.xdut.xtails.xmta.msky130_fd_pr__nfet_01v8[vdsat]
meas tran tail_min min tail_room from=$&t_last to=100n
meas tran xp_min min v(xdut.xp) from=$&t_last to=100n
meas tran xn_min min v(xdut.xn) from=$&t_last to=100n
let x_min = xp_min
if xn_min < xp_min
  let x_min = xn_min
end

set s_vd = "$&vd"
set s_edge = "$&edge"
set s_edgef = "$&edgef"
set s_cross = "$&cross"
set s_eqns = "$&eqns"
set s_vcm = "$&vcm_avg"
set s_vcm_dev = "$&vcm_dev"
set s_tail = "$&tail_min"
set s_x_min = "$&x_min"

* per-cycle swing and high time; a cycle with high time outside 40-60% counts as 0
linearize v(xdut.lp) v(xdut.ln)
let vd = $s_vd
let nlast = length(time) - 1
let worst = 100
let dmin = 1
let dmax = 0
let j = 0
while j < 10
  let k1 = nlast - 200*j
  let k0 = k1 - 199
  let d = v(xdut.lp)[k0,k1] - v(xdut.ln)[k0,k1]
  let pp = vecmax(d) - vecmin(d)
  let duty = mean(v(xdut.lp)[k0,k1] gt vd/2)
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

echo "vcm_rf_v = $s_vcm"
echo "vcm_rf_dev_mv = $s_vcm_dev"
echo "tail_headroom_v = $s_tail"
echo "x_min_v = $s_x_min"
echo "edge_ps = $s_edge"
echo "edge_fall_ps = $s_edgef"
echo "cross_frac = $s_cross"
echo "duty_min = $&dmin"
echo "duty_max = $&dmax"
echo "eq_hold_ns = $s_eqns"

* no swing ratio unless VCM_RF has settled: with the pairs unbiased the quad is unloaded
let vcm_dev = $s_vcm_dev
if vcm_dev > 10
  echo "startup: VCM_RF lies $s_vcm_dev mV from its DC value (10 mV allowed): no swing_ratio"
  echo "startup: LO swing over 2 vdd with the pairs unbiased, not judged: $&worst"
else
  echo "swing_ratio = $&worst"
end
.endc
.end
