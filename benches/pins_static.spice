* Clovane static pin levels
* Each pin sits at {NAME_v} * vdd, through the fixture's 1 kohm.
vrstn s_rstn 0 {rstn_v*vdd}
vpd s_pd 0 {pd_v*vdd}
vtm s_tm 0 {tm_v*vdd}
vtsel1 s_tsel1 0 {tsel1_v*vdd}
vtsel0 s_tsel0 0 {tsel0_v*vdd}
vcode2 s_code2 0 {code2_v*vdd}
vcode1 s_code1 0 {code1_v*vdd}
vcode0 s_code0 0 {code0_v*vdd}
vmode1 s_mode1 0 {mode1_v*vdd}
vmode0 s_mode0 0 {mode0_v*vdd}
