* Maplead model: THD of the behavioural model at one amplitude
* ------------------------------------------------------------------------------
* model_thd.sp : 100 Hz differential tone of amplitude vpp, as in bench thd
* ------------------------------------------------------------------------------

.include model.spice
.param vpp=10m

* electrodes
vep  ep  0 sin(0.9 {vpp/4}  100 0)
ven  en  0 sin(0.9 {-vpp/4} 100 0)
rep  ep  inp 10k
ren  en  inn 10k

nfe  inp inn outp outn maplead_model
clp  outp 0 10p
cln  outn 0 10p

.control
set num_threads=1
pre_osdi maplead.osdi
if $?amplitude
  alterparam vpp = $amplitude
  reset
end
tran 5u 30m 0 5u
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
.end
