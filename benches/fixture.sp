* ------------------------------------------------------------------------------
* fixture.sp : Maplead with its electrodes, tester and loads
* ------------------------------------------------------------------------------
* Electrodes drive INP/INN through 10 kOhm, the tester drives TSTP/TSTN through
* 1 kOhm, and every digital pin comes through a kit buffer on the tester's own
* supply VIO, so the supply current of VDD is the IP's alone.

.include ../circuits/maplead.sp

.subckt fixture EP EN TP TN TEST_IN FR_IN SEL1_IN SEL0_IN RSTN_IN OUTP OUTN ATBP ATBN VDD VIO VSS

* electrodes and tester
rep  EP INP 10k
ren  EN INN 10k
rtp  TP TSTP 1k
rtn  TN TSTN 1k

* digital drivers
xbt  TEST_IN VSS VSS VIO VIO TEST     sky130_fd_sc_hd__buf_2
xbf  FR_IN   VSS VSS VIO VIO FR       sky130_fd_sc_hd__buf_2
xbs1 SEL1_IN VSS VSS VIO VIO ATB_SEL1 sky130_fd_sc_hd__buf_2
xbs0 SEL0_IN VSS VSS VIO VIO ATB_SEL0 sky130_fd_sc_hd__buf_2
xbr  RSTN_IN VSS VSS VIO VIO RST_N    sky130_fd_sc_hd__buf_2

* device
* The OTA outputs are joined to OUTP and OUTN here, as maplead joins them, so
* that device paths keep one level (ngspice's show cuts names at 20 characters).
xd   INP INN OUTP OUTN OUTP OUTN TEST TSTP TSTN FR ATB_SEL1 ATB_SEL0 ATBP ATBN RST_N VDD VSS maplead_loop

* ADC and tester loads
clop OUTP VSS 10p
clon OUTN VSS 10p
cbp  ATBP VSS 20p
cbn  ATBN VSS 20p
rbp  ATBP VSS 1G
rbn  ATBN VSS 1G

.ends fixture
