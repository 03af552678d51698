Clovane IF band
.include benches/fixture.spice
.include benches/pins_static.spice

* test mode, TSEL = 11, CODE = 4
.param tm_v=1 tsel1_v=1 tsel0_v=1 code2_v=1 code1_v=0 code0_v=0

* floating AC source, 50 ohm a side
* It has no ground reference, so that the termination's centre tap keeps VCM_RF and the band
* reaches down to DC.
vs sp sn dc 0 ac 1
rsp sp rfp 50
rsn sn rfn 50

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
ac dec 50 1meg 10g
let gdb = db(mag(v(ifp) - v(ifn)) / mag(v(rfp) - v(rfn)))
wrdata if_band.dat gdb

* reference at 1 MHz, which must lie on the flat part
meas ac g1 find gdb at=1meg
meas ac g10 find gdb at=10meg
let flat = abs(g10 - g1)
echo "gain_1mhz_db = $&g1"
echo "flat_db = $&flat"
if flat > 0.1
  echo "IF gain not flat from 1 MHz to 10 MHz: the reference lies on a skirt, no pole measured"
else
  let g3 = g1 - 3
  meas ac f3 when gdb=$&g3 fall=1
  let pole = f3 / 1e6
  echo "pole_mhz = $&pole"
end
.endc
.end
