.subckt ppf LOP LON PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VSS
X0 quad0 LOP VSS sky130_fd_pr__res_high_po_1p41 l=7.35
X1 quad1 LOP VSS sky130_fd_pr__res_high_po_1p41 l=14.7
X2 quad0 LON sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends ppf
