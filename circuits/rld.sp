* placeholder, replaced by the right-leg drive cell
.subckt rld AP AN VCM RLD IBP EN EN_B FOLLOW FOLLOW_B VDD VSS
xoff RLD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xref IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
.ends rld
