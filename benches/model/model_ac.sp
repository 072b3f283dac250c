* Maplead model: gain and input-referred noise of the behavioural model
* ------------------------------------------------------------------------------
* model_ac.sp : model between 10 kOhm electrodes and the ADC load
* ------------------------------------------------------------------------------

.include model.spice

* electrodes, the signal on EP alone
vcmi cmi 0 0.9
vip  ep  cmi dc 0 ac 1
rep  ep  inp 10k
ren  cmi inn 10k

nfe  inp inn outp outn maplead_model
clp  outp 0 10p
cln  outn 0 10p

.control
set num_threads=1
pre_osdi maplead.osdi
ac lin 1 100 100
let gain_db = db(v(outp) - v(outn))
print gain_db
noise v(outp,outn) vip dec 20 1 1k 1
setplot previous
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt inoise
.endc
.end
