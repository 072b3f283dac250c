* Maplead lod_cell: leads-off thresholds, currents and supply of the cell
* ------------------------------------------------------------------------------
* lod_cell.sp : lead_off on its bias sink, inputs ramped by ideal sources
* ------------------------------------------------------------------------------
* The cell has its own supply source, so its current includes the 60 nA that
* the bias sink draws through its reference. INP ramps from 0.8 V to VDD and
* back, INN from 0.8 V to VSS and back, 0.1 V/ms or slower. The margin is the
* least distance of a setting threshold from VCM +- 0.3 V.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/maplead.sp
.param vdd=1.8

* supplies, ramped
vdd  vdd  0 pwl(0 0 100u {vdd})
vlo  vlo  0 pwl(0 0 100u {vdd})

* bias on until 26.5 ms, cell enabled from 0.5 ms to 24 ms
vben  ben  0 pwl(0 0 100u {vdd} 26.5m {vdd} 26.51m 0)
vbenb benb 0 pwl(0 0 26.5m 0 26.51m {vdd})
ven   en   0 pwl(0 0 500u 0 510u {vdd} 24m {vdd} 24.01m 0)
venb  enb  0 pwl(0 0 100u {vdd} 500u {vdd} 510u 0 24m 0 24.01m {vdd})

xbias vcm ibp_ota ibn_ota ibp_cmfb ibp_rel ibp_rld ibp_lo ben benb vdd 0 bias
vota  ibp_ota  0 0.9
vibn  ibn_ota  0 0.5
vcmfb ibp_cmfb 0 0.9
vrel  ibp_rel  0 0.9
vrld  ibp_rld  0 0.9

* inputs: ramps, then both flagged before the cell is disabled
vinp inp 0 pwl(0 0.8 2m 0.8 12m {vdd} 22m 0.8 23m 0.8 23.01m {vdd})
vinn inn 0 pwl(0 0.8 2m 0.8 12m 0    22m 0.8 23m 0.8 23.01m 0)

xlo  inp inn lo_p lo_n ibp_lo en enb vlo 0 lead_off

.control
set num_threads=1
save v(vdd) v(vcm) v(lo_p) v(lo_n) v(inp) v(inn) i(vinp) i(vinn) i(vlo)
tran 2u 29m 0 10u
let top = vecmax(v(vdd))
let set_p = v(lo_p) / top - 0.5
let set_n = v(lo_n) / top - 0.5

meas tran vcm_v avg v(vcm) from=1.5m to=1.9m
meas tran iup avg i(vinp) from=1.5m to=1.9m
meas tran idown avg i(vinn) from=1.5m to=1.9m
meas tran icell avg i(vlo) from=1.5m to=1.9m
meas tran ioff avg i(vlo) from=25m to=26m
meas tran ishutdown avg i(vlo) from=28m to=29m
meas tran early_p max v(lo_p) from=0 to=1.9m
meas tran early_n max v(lo_n) from=0 to=1.9m
meas tran parked_p max v(lo_p) from=24.5m to=29m
meas tran parked_n max v(lo_n) from=24.5m to=29m

* crossing times on the ramps, read back as input levels
let tp_set = -1
let tp_clear = -1
let tn_set = -1
let tn_clear = -1
meas tran tp_set when set_p=0 rise=1 from=2m to=22m
meas tran tp_clear when set_p=0 fall=1 from=2m to=22m
meas tran tn_set when set_n=0 rise=1 from=2m to=22m
meas tran tn_clear when set_n=0 fall=1 from=2m to=22m

let current_up_na = iup * 1e9
let current_down_na = -idown * 1e9
let supply_ua = -icell * 1e6
let disabled_na = -ioff * 1e9
let shutdown_na = -ishutdown * 1e9
print current_up_na current_down_na supply_ua disabled_na shutdown_na

let failed = 0
if tp_set < 0 | tp_clear < 0 | tn_set < 0 | tn_clear < 0
  let failed = 1
end
if early_p > top/2 | early_n > top/2 | parked_p > top/2 | parked_n > top/2
  let failed = 1
end
if failed > 0
  echo "lod_cell: a threshold was not crossed, or an output was set while blanked or disabled"
  echo "margin_mv = failed"
else
  let set_p_v = 0.8 + (top - 0.8) * (tp_set - 2m) / 10m
  let clear_p_v = top - (top - 0.8) * (tp_clear - 12m) / 10m
  let set_n_v = 0.8 - 0.8 * (tn_set - 2m) / 10m
  let clear_n_v = 0.8 * (tn_clear - 12m) / 10m
  let below_vdd_v = top - set_p_v
  let hysteresis_p_mv = 1000 * (set_p_v - clear_p_v)
  let hysteresis_n_mv = 1000 * (clear_n_v - set_n_v)
  print set_p_v clear_p_v below_vdd_v set_n_v clear_n_v hysteresis_p_mv hysteresis_n_mv
  let margin_p = set_p_v - (vcm_v + 0.3)
  let margin_n = (vcm_v - 0.3) - set_n_v
  let margin_mv = 1000 * margin_p
  if margin_n < margin_p
    let margin_mv = 1000 * margin_n
  end
  echo "margin_mv = $&margin_mv"
end
.endc
.end
