* Clovane RF termination
.subckt rf_term RFP RFN VCM_RF VSS

* four res_high_po of ~ 200 ohm in parallel a side (59 ohm head + 141 ohm body)
XRP1 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP2 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP3 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRP4 RFP VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN1 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN2 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN3 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRN4 RFN VCM_RF VSS sky130_fd_pr__res_high_po w=5.73 l=2.24

* estimated RF pin routes, ~ 200 um of met3 with the pad
CWRP RFP VSS 30f
CWRN RFN VSS 30f
.ends rf_term
