Clovane power-down current
.include benches/fixture.spice
.include benches/pins_static.spice

* PD = 1, LO still driven
.param pd_v=1

* RF pins on their own bias, 50 ohm through bench coupling capacitors, no tone
rsp rfp rfsp 50
rsn rfn rfsn 50
ccp rfsp 0 100p
ccn rfsn 0 100p
.options method=gear
.control
set num_threads=1
save vvdd#branch vref_sup#branch
tran 2p 30n 0 5p
* I_VDD in uA over 24 whole LO periods after 20 ns
* IREF stays driven from its own bench supply (vref_sup), and its current is not counted.
meas tran ivdd avg vvdd#branch from=20n to=30n
meas tran iref avg vref_sup#branch from=20n to=30n
let idd_ua = -ivdd * 1e6
let iref_ua = -iref * 1e6
print idd_ua iref_ua
.endc
.end
