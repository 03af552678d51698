* clovane: the top of the mixer IP. Instances only.
* The leaf blocks and the synthesised control logic (build/clovane_ctrl.spice, made by `make`).
.include gm_main.spice
.include gm_aux.spice
.include quad.spice
.include lo_buffer.spice
.include if_load.spice
.include bias.spice
.include test_bus.spice
.include ../build/clovane_ctrl.spice
.subckt clovane VDD VSS RFP RFN LOP LON IFP IFN ATBP ATBN IREF RSTN PD TM TSEL1 TSEL0 CODE2 CODE1 CODE0
xctrl RSTN PD TM TSEL1 TSEL0 CODE2 CODE1 CODE0 en_bias en_main en_aux2 en_aux1 en_aux0 en_load
+ en_bleed lo_run lo_hold_p tg tgb VDD VSS clovane_ctrl
xbias IREF vbn vbp vcm_rf en_bias VDD VSS bias
xgm RFP RFN xp xn vcm_rf vbn en_main VDD VSS gm_main
xaux RFP RFN xp xn vbn en_aux0 en_aux1 en_aux2 VDD VSS gm_aux
xquad xp xn lp ln op on VSS quad
xlo LOP LON lp ln lo_run lo_hold_p VDD VSS lo_buffer
xload op on IFP IFN vbn vbp en_load en_bleed VDD VSS if_load
xtb IFP IFN ATBP ATBN tg tgb VDD VSS test_bus
.ends clovane
