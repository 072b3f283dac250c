* ------------------------------------------------------------------------------
* fixture.sp : Maplead with its electrodes, tester and loads
* ------------------------------------------------------------------------------
* Electrodes drive INP/INN through 10 kOhm, the tester drives TSTP/TSTN through
* 1 kOhm, and every digital pin comes through a kit buffer on the tester's own
* supply VIO, so the supply current of VDD is the IP's alone. The benches of
* the specification's rows tie SDN_IN to VSS and RLDEN_IN to VIO, so the modes
* are on while they measure.

.include ../circuits/maplead.sp

.subckt fixture EP EN TP TN TEST_IN FR_IN SEL1_IN SEL0_IN RSTN_IN OUTP OUTN ATBP ATBN
+       SDN_IN RLDEN_IN RLD LOD VDD VIO VSS

* electrodes and tester
rep  EP INP 10k
ren  EN INN 10k
rtp  TP TSTP 1k
rtn  TN TSTN 1k

* digital drivers
xbt  TEST_IN  VSS VSS VIO VIO TEST     sky130_fd_sc_hd__buf_2
xbf  FR_IN    VSS VSS VIO VIO FR       sky130_fd_sc_hd__buf_2
xbs1 SEL1_IN  VSS VSS VIO VIO ATB_SEL1 sky130_fd_sc_hd__buf_2
xbs0 SEL0_IN  VSS VSS VIO VIO ATB_SEL0 sky130_fd_sc_hd__buf_2
xbr  RSTN_IN  VSS VSS VIO VIO RST_N    sky130_fd_sc_hd__buf_2
xbsd SDN_IN   VSS VSS VIO VIO SDN      sky130_fd_sc_hd__buf_2
xbre RLDEN_IN VSS VSS VIO VIO RLD_EN   sky130_fd_sc_hd__buf_2

* device
* The OTA outputs are joined to OUTP and OUTN here, as maplead joins them, so
* that device paths keep one level (ngspice's show cuts names at 20 characters).
xd   INP INN OUTP OUTN OUTP OUTN TEST TSTP TSTN FR ATB_SEL1 ATB_SEL0 ATBP ATBN RST_N
+    SDN RLD_EN RLD LOD VDD VSS maplead_loop

* ADC, tester and microcontroller loads
clop OUTP VSS 10p
clon OUTN VSS 10p
cbp  ATBP VSS 20p
cbn  ATBN VSS 20p
rbp  ATBP VSS 1G
rbn  ATBN VSS 1G
clod LOD  VSS 5p
xlod LOD  VSS VSS VIO VIO lod_in   sky130_fd_sc_hd__buf_2

.ends fixture

* ------------------------------------------------------------------------------
* Body
* ------------------------------------------------------------------------------
* The patient as the modes see it: a body node with its capacitance to earth,
* two signal electrodes and a right-leg electrode, each 51 kOhm || 47 nF behind
* a half-cell source, RLD through its series resistor, and mains as a 50 Hz
* current from earth into the body. The ECG enters as a differential source
* between the body and the two signal electrodes. EARTH is the bench's ground.

.subckt body EP EN RLD EARTH params: rs=1meg cbody=200p hcp=0 hcn=0 hcr=0
+       imains=0 asig=0 fsig=100 tsig=0 rep=51k ren=51k

* body and mains
cbody bd   EARTH {cbody}
imn   EARTH bd   sin(0 {imains*sqrt(2)} 50)

* signal electrodes
vsp   bd   sp    sin(0 { asig/2} {fsig} {tsig})
vsn   bd   sn    sin(0 {-asig/2} {fsig} {tsig})
vhp   sp   hp    {hcp}
vhn   sn   hn    {hcn}
rep   hp   EP    {rep}
cep   hp   EP    47n
ren   hn   EN    {ren}
cen   hn   EN    47n

* right-leg electrode and series resistor
rrs   RLD  rl    {rs}
rrl   rl   hr    51k
crl   rl   hr    47n
vhr   hr   bd    {hcr}

.ends body
