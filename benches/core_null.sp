Clovane core null ratio

* supply and RF common mode
* The RF gates sit at a fixed 1.0 V, about the replica's VCM_RF (Vgs of a pair finger plus 0.2 V).
* The value is not read from a whole-circuit run.
vvdd vdd 0 {vdd}
vcm cm 0 1.0

* floating differential input: half the sweep a side, no common-mode current
vsw sw 0 0
erfp rfp cm sw 0 0.5
erfn rfn cm sw 0 -0.5

* quad held static: LP high, LN low
vlp lp 0 {vdd}
vln ln 0 0

* loads: 213 ohm a side; the bleeds' 1.08 mA a side, on only with the main tail
rlp vdd op 213
rln vdd on 213
ibp vdd op 1.08m
ibn vdd on 1.08m

* tails: main 6.55 mA, half on each of A and B; auxiliary 0.175 mA a unit (1, 2 and 4 units)
imaina sma 0 3.275m
imainb smb 0 3.275m
isa0 sa0 0 0
isa1 sa1 0 0
isa2 sa2 0 0

xcore rfp rfn xp xn sma smb sa0 sa1 sa2 lp ln op on 0 core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(op) v(on)

* sweep the main pair alone
dc vsw -0.06 0.0615 0.003
let vin = v(rfp) - v(rfn)
let vout = v(op) - v(on)
wrdata main.dat vin vout

* sweep the auxiliary pair alone at code 7, the bleeds off with the main tail
alter imaina dc=0
alter imainb dc=0
alter ibp dc=0
alter ibn dc=0
alter isa0 dc=0.175m
alter isa1 dc=0.35m
alter isa2 dc=0.7m
dc vsw -0.06 0.0615 0.003
let vin = v(rfp) - v(rfn)
let vout = v(op) - v(on)
wrdata aux.dat vin vout
.endc
.end
