* Clovane bench fixture
.include design/clovane.spice
.param lo_amp=0.3 lo_f=2.4e9
.param rstn_v=1 pd_v=0 tm_v=0 tsel1_v=0 tsel0_v=0 code2_v=1 code1_v=0 code0_v=0
* gain mode 0, 1 or 2 (MODE = 00, 01, 10); signoff's at = {mode = N} sets it after this line
.param mode=0
.param mode1_v={floor(mode / 2 + 0.25)} mode0_v={mode - 2 * floor(mode / 2 + 0.25)}

* supply
vvdd vdd 0 {vdd}

* IREF, 100 uA with 1 Mohm across
* It has its own bench supply, so that its current is counted apart from I_VDD.
vref_sup vref_sup 0 {vdd}
iiref vref_sup iref 100u
rref vref_sup iref 1meg

* LO, 2.400 GHz sine of {lo_amp} peak a side through 50 ohm
vlop s_lop 0 sin(0 {lo_amp} {lo_f} 0 0 0)
vlon s_lon 0 sin(0 {-lo_amp} {lo_f} 0 0 0)
rlop s_lop lop 50
rlon s_lon lon 50

* next stage, 10 kohm differential and 0.5 pF a side
rifd ifp ifn 10k
cifp ifp 0 0.5p
cifn ifn 0 0.5p

* tester's meter, 1 Mohm and 2 pF a side
rmp atbp 0 1meg
rmn atbn 0 1meg
cmp atbp 0 2p
cmn atbn 0 2p

* control pins through 1 kohm from the s_* nodes
* The deck drives the s_* nodes, statically with benches/pins_static.spice or with its own edges.
rrstn s_rstn rstn 1k
rpd s_pd pd 1k
rtm s_tm tm 1k
rtsel1 s_tsel1 tsel1 1k
rtsel0 s_tsel0 tsel0 1k
rcode2 s_code2 code2 1k
rcode1 s_code1 code1 1k
rcode0 s_code0 code0 1k
rmode1 s_mode1 mode1 1k
rmode0 s_mode0 mode0 1k

* the mixer on its pins
* The RF source is the deck's own. RFP/RFN are DC-biased on chip by the termination's centre tap.
xdut vdd 0 rfp rfn lop lon ifp ifn atbp atbn iref rstn pd tm tsel1 tsel0 code2 code1 code0 mode1 mode0 clovane
