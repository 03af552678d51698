Clovane power: normal mode, CODE = 7, LO running
* Power = vdd * (I_VDD + I_REF), averaged over whole LO periods after the circuit settles.
* RF pins at their on-chip bias, seeing the 50 ohm source through bench coupling capacitors (no tone).
.include benches/fixture.spice
.include benches/pins_static.spice
.param code2_v=1 code1_v=1 code0_v=1
rsp rfp rfsp 50
rsn rfn rfsn 50
ccp rfsp 0 100p
ccn rfsn 0 100p
.options method=gear
.control
set num_threads=1
save vvdd#branch vref_sup#branch vdd
tran 2p 30n 0 5p
* 12 whole LO periods (5 ns) after 25 ns
meas tran ivdd avg vvdd#branch from=25n to=30n
meas tran iref avg vref_sup#branch from=25n to=30n
meas tran vsup avg v(vdd) from=25n to=30n
let power_mw = -(ivdd + iref) * vsup * 1e3
let idd_ma = -ivdd * 1e3
print power_mw idd_ma
.endc
.end
