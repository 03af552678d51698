Clovane power-down current: PD = 1, LO still driven
* Power-down current = I_VDD (the vvdd source's current, in uA), averaged over whole LO periods
* after the circuit settles. IREF stays driven from its own bench supply (vref_sup): its current
* is the reference's and is not counted.
* RF pins at their on-chip bias, seeing the 50 ohm source through bench coupling capacitors (no tone).
.include benches/fixture.spice
.include benches/pins_static.spice
.param pd_v=1
rsp rfp rfsp 50
rsn rfn rfsn 50
ccp rfsp 0 100p
ccn rfsn 0 100p
.options method=gear
.control
set num_threads=1
save vvdd#branch vref_sup#branch
tran 2p 30n 0 5p
* 24 whole LO periods (10 ns) after 20 ns
meas tran ivdd avg vvdd#branch from=20n to=30n
meas tran iref avg vref_sup#branch from=20n to=30n
let idd_ua = -ivdd * 1e6
let iref_ua = -iref * 1e6
print idd_ua iref_ua
.endc
.end
