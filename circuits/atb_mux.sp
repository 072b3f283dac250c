* ------------------------------------------------------------------------------
* atb_mux.sp : analog test bus mux, outputs or VCM
* ------------------------------------------------------------------------------
* The bus carries 20 pF and 1 GOhm at the tester, so each gate stays under
* 10 kOhm and the bus pole lies near 1 MHz. Off, the gates leave the outputs
* with only their junction and overlap capacitance.

.subckt atb_mux OUTP OUTN VCM ATBP ATBN ATB_OUT ATB_OUT_B ATB_VCM ATB_VCM_B VDD VSS

* OUTP to ATBP
xpn OUTP ATB_OUT   ATBP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outputs span 0.3 V to 1.1 V
xpp OUTP ATB_OUT_B ATBP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTN to ATBN
xnn OUTN ATB_OUT   ATBN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp OUTN ATB_OUT_B ATBN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM to ATBP
xvn VCM ATB_VCM   ATBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ DC level only
xvp VCM ATB_VCM_B ATBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
cwp ATBP VSS 50f
cwn ATBN VSS 50f

.ends atb_mux
