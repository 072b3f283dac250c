* ------------------------------------------------------------------------------
* maplead.sp : Maplead front end, top level
* ------------------------------------------------------------------------------

.include input_switches.sp
.include cap_array.sp
.include ota.sp
.include cmfb.sp
.include pseudo_resistor.sp
.include restore_ramp.sp
.include bias.sp
.include atb_mux.sp
.include rld.sp
.include lead_off.sp
.include test_control.sp

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

* The OTA outputs come out as OTAP and OTAN, so that bench stab can open both
* loops at the one point where every feedback path meets. maplead joins them
* to OUTP and OUTN.
.subckt maplead_loop INP INN OUTP OUTN OTAP OTAN TEST TSTP TSTN FR ATB_SEL1 ATB_SEL0 ATBP ATBN RST_N
+     SDN RLD_EN RLD LOD VDD VSS

* switches and capacitors
xswp  INP TSTP VCM AP BP EL EL_B CM CM_B INJ INJ_B INJCM INJCM_B VDD VSS input_switches
xswn  INN TSTN VCM AN BN EL EL_B CM CM_B INJ INJ_B INJCM INJCM_B VDD VSS input_switches
xcap  AP AN BP BN XP XN OUTP OUTN VSS cap_array

* amplifier
xota  XP XN OTAP OTAN CMC IBP_OTA IBN_OTA VDD VSS ota
xcmfb OUTP OUTN VCM CMC IBP_CMFB VDD VSS cmfb
xprp  XP OUTN RESTORE_GATE REL_NBIAS RESTORE RESTORE_B VDD VSS pseudo_resistor
xprn  XN OUTP RESTORE_GATE REL_NBIAS RESTORE RESTORE_B VDD VSS pseudo_resistor

* restore switch release
xrel  RESTORE RESTORE_B RESTORE_GATE REL_NBIAS VCM IBP_REL VDD VSS restore_ramp

* bias and test
xbias VCM IBP_OTA IBN_OTA IBP_CMFB IBP_REL IBP_RLD IBP_LO BIAS_EN BIAS_EN_B VDD VSS bias
xatb  OUTP OUTN VCM ATBP ATBN ATB_OUT ATB_OUT_B ATB_VCM ATB_VCM_B VDD VSS atb_mux
xctl  RST_N SDN FR TEST RLD_EN ATB_SEL1 ATB_SEL0 LO_P LO_N EL EL_B CM CM_B INJ INJ_B INJCM INJCM_B
+     RESTORE RESTORE_B ATB_OUT ATB_OUT_B ATB_VCM ATB_VCM_B BIAS_EN BIAS_EN_B
+     RLD_ON RLD_ON_B RLD_FOLLOW RLD_FOLLOW_B LO_ON LO_ON_B LOD VDD VSS test_control

* right-leg drive and leads-off detection
xrld  AP AN VCM RLD IBP_RLD RLD_ON RLD_ON_B RLD_FOLLOW RLD_FOLLOW_B VDD VSS rld
xlo   INP INN LO_P LO_N IBP_LO LO_ON LO_ON_B VDD VSS lead_off

* wire load estimate
cwop  OUTP VSS 50f
cwon  OUTN VSS 50f
cwvcm VCM  VSS 100f
cwcmc CMC  VSS 20f

.ends maplead_loop

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------

.subckt maplead INP INN OUTP OUTN TEST TSTP TSTN FR ATB_SEL1 ATB_SEL0 ATBP ATBN RST_N SDN RLD_EN RLD LOD VDD VSS
xloop INP INN OUTP OUTN OUTP OUTN TEST TSTP TSTN FR ATB_SEL1 ATB_SEL0 ATBP ATBN RST_N
+     SDN RLD_EN RLD LOD VDD VSS maplead_loop
.ends maplead
