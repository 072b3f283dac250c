# Noise and THD post-processing notes

## 1. Noise contribution names

ngspice 45 writes the integrated noise of each device to the noise2 plot when .noise is given a points-per-summary argument (for example `noise v(outp,outn) vinp dec 50 1 1k 1`). A `print all` in that plot gives one line a noise source. The name forms met in a check with a two-level subcircuit are listed below.

| device | device total | sub-sources |
| --- | --- | --- |
| kit MOSFET xm1 in xtop.xa | onoise_total.m.xtop.xa.xm1.msky130_fd_pr__nfet_01v8 | same name + .1overf, .id, .igb, .igd, .igs, .rbdb, .rbpb, .rbpd, .rbps, .rbsb, .rd, .rg, .rs |
| resistor rload in xtop.xa | onoise_total_r.xtop.xa.rload | same name + _thermal, _1overf |
| kit res_high_po xr1 in xtop.xa | onoise_total_r.xtop.xa.xr1.rbody and .rhead | same names + _thermal, _1overf |
| resistor rsrc at the top level | onoise_total_rsrc | same name + _thermal, _1overf |

The values are in V rms over the analysis band and add in power. The same lines also appear with the prefix inoise_total, which the post ignores. A device total is recognised by having sub-sources named after it, so the separators of each device model need not be known.

## 2. Device groups

The noise post divides each device total by the differential gain at 100 Hz and adds the devices of a group in power. A device is placed in the first group whose pattern matches its instance path, which is the name without the prefix and the device letter (for example xf.xd.xota.xip.msky130_fd_pr__pfet_01v8_lvt). The OTA groups follow the instance names of the OTA netlist. The patterns are listed in the following table.

| group | instances |
| --- | --- |
| source_resistors | resistors re, rs, rsrc or rt (with a p or n) at the bench or fixture level |
| switches | everything under xsw, xpr, xatb (input switches, pseudo-resistors with their restore switches and wells, test bus) |
| cmfb | everything under xcmfb |
| bias | everything under xbias, and the OTA's own bias branch (xpb, xnb, xrb, xrdb) |
| input_pair | OTA xip, xin |
| folding_sinks | OTA xsp, xsn, the CMC trim xtp, xtn and the degeneration xrdp, xrdn |
| pmos_sources | OTA xpsp, xpsn |
| cascodes | OTA xncp, xncn, xpcp, xpcn |
| other | everything else (the tail, the ATB loads, the logic) |

A renamed OTA device falls into other, so that group must stay near zero. At tt on the schematic the groups add in power to within 0.3% of the simulated total.

On the extracted core the devices carry Magic's numbers, so nearly all of the OTA falls into other. The post then prints no groups and says so, because they would mislead, and the noise rows are judged on the total alone. The breakdown below comes from the schematic, by `signoff sim signoff/maplead.toml noise --corner CORNER --schematic`, in uVrms at the input. The extracted core reads a total of 2.708 uVrms at ff_hot against 2.693 uVrms here.

| group | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| folding_sinks | 1.713 | 1.736 | 1.710 |
| input_pair | 1.515 | 1.521 | 1.519 |
| pmos_sources | 0.732 | 0.777 | 0.697 |
| source_resistors | 0.574 | 0.546 | 0.613 |
| switches | 0.130 | 0.180 | 0.117 |
| cascodes | 0.086 | 0.104 | 0.074 |
| cmfb, bias | 0 | 0 | 0 |
| pseudo-resistor term (added by the post) | 0.301 | 0.246 | 1.012 |
| total (vin_uv) | 2.497 | 2.523 | 2.693 |

The cmfb and bias devices drive both outputs alike, so their noise is common mode and cancels in the differential output.

## 3. Pseudo-resistor term

The BSIM4 junctions are silent in .noise, so the thermal current noise 4kTG of each pseudo-resistor is added in the post. G is the small-signal conductance printed by the deck (g_pseudo_p, g_pseudo_n), and the current is referred to the input through |Zt|/|A| at each frequency of the .ac run. With ideal capacitive feedback (Zt = 1/(2 pi f Cf), A = Cin/Cf) each side gives 4kTG (1/f1 - 1/f2)/(2 pi Cin)^2 in V^2.

## 4. THD record

The THD post resamples the last two whole periods of the transient onto 1000 uniform points a period by linear interpolation and takes harmonics 2 to 10 from an unwindowed FFT. On the test records the interpolation error was below 0.01 dB at a harmonic level of -60 dB with 400 raw points a period. A transient with a coarser time step must be given a smaller maximum step.
