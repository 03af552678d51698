Clovane power
.include benches/fixture.spice
.include benches/pins_static.spice

* normal mode, CODE = 7, LO running
.param code2_v=1 code1_v=1 code0_v=1

* RF pins on their own bias, 50 ohm through bench coupling capacitors, no tone
rsp rfp rfsp 50
rsn rfn rfsn 50
ccp rfsp 0 100p
ccn rfsn 0 100p
.options method=gear
.control
set num_threads=1
save vvdd#branch vref_sup#branch vdd
tran 2p 30n 0 5p
* power = vdd (I_VDD + I_REF) over 12 whole LO periods after 25 ns
meas tran ivdd avg vvdd#branch from=25n to=30n
meas tran iref avg vref_sup#branch from=25n to=30n
meas tran vsup avg v(vdd) from=25n to=30n
let power_mw = -(ivdd + iref) * vsup * 1e3
let idd_ma = -ivdd * 1e3
print power_mw idd_ma
.endc
.end
