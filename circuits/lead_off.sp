* placeholder, replaced by the lead-off cell
.subckt lead_off INP INN LO_P LO_N IBP EN EN_B VDD VSS
xpp LO_P VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xpn LO_N VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xref IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
.ends lead_off
