* Clovane top
.include core.spice
.include tails.spice
.include rf_term.spice
.include lo_buffer.spice
.include if_load.spice
.include bias.spice
.include test_bus.spice
* control logic, synthesised to kit cells by make
.include ../build/clovane_ctrl.spice
.subckt clovane VDD VSS RFP RFN LOP LON IFP IFN ATBP ATBN IREF RSTN PD TM TSEL1 TSEL0 CODE2 CODE1 CODE0
+ MODE1 MODE0
xctrl RSTN PD TM TSEL1 TSEL0 CODE2 CODE1 CODE0 MODE1 MODE0 en_bias en_main_a en_main_b en_aux2
+ en_aux1 en_aux0 aux_half en_load en_bleed_a en_bleed_b en_rb en_keep lo_run lo_hold_p tg tgb VDD
+ VSS clovane_ctrl
xbias IREF vbn vbp vba vcm_rf en_bias aux_half VDD VSS bias
xterm RFP RFN vcm_rf VSS rf_term
xcore RFP RFN xp xn sma smb sa0 sa1 sa2 lp ln op on VSS core
xtails sma smb sa0 sa1 sa2 xp xn vbn vba en_main_a en_main_b en_aux0 en_aux1 en_aux2 en_rb
+ aux_half VDD VSS tails
xlo LOP LON lp ln lo_run lo_hold_p VDD VSS lo_buffer
xload op on IFP IFN vbn vbp en_load en_bleed_a en_bleed_b en_rb en_keep aux_half VDD VSS
+ if_load
xtb IFP IFN ATBP ATBN tg tgb VDD VSS test_bus
.ends clovane
