CTIA linearity over two opposite integrations, reset settling and tail headroom
* ---------------------------------------------------------------------------
* ctia_linearity.sp   CTIA straight-line deviation, reset residue
* ---------------------------------------------------------------------------
.include environment.spice
.include column_op.spice

* references, matched bolometers and code 8
Xref    vdd vbias vcm ibias felsa_references
Xbolo   vdd bol_act bol_blind felsa_bolometers ratio=1
Xcode   code3 code2 code1 code0 code_sources
Cload   vout 0 1p

* column blocks in felsa_column order, core joined to the CTIA input through
* a meter
* They stand at the top level, where signoff finds the CTIA's inner nets by
* their schematic names in its extraction too.
Xbias   vdd 0 ibias ota_bias ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode bias_gen
Xcore   vdd 0 vbias bol_act bol_act bol_blind bol_blind x_core code3 code2 code1 code0 ota_bias
+       skim_core
Xctia   vdd 0 x x vcm ctia_reset vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode ctia
Vcore   x_core x 0

* reset until 70 us, then integrate up, reset, integrate down, reset, 5 us each reset
Vreset  reset_drive 0 dc {vdd} pwl(0 0 10u {vdd} 70u {vdd} 70.005u 0 120u 0 120.005u {vdd}
+       125u {vdd} 125.005u 0 175u 0 175.005u {vdd} 180u {vdd} 180.005u 0)
Rreset  reset_drive ctia_reset 1k

* input charge, a current sink on x that changes sign between integrations
* A bench source is used because it gives both signs in one run with a known
* charge. The core stays on x as its load, and its small residual is metered.
.param iup=100n idown=-100n
Vbench  x bench 0
Ibench  bench 0 pwl(0 0 70u 0 70.1u {iup} 120u {iup} 120.1u 0 125u 0 125.1u {idown}
+       175u {idown} 175.1u 0)
Rbench  bench 0 1g

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* input tail headroom at the 0.8 V common mode, in reset
* Read by name, because an extracted CTIA keeps no @m device parameters.
op
let tail_vds_v = v(xctia.xota.tail)
print tail_vds_v

* Both currents are sized to take vout 2 mV past 1.25 V and 0.35 V in 50 us,
* because Cint moves by 12 % between corners. The trial integrates up with 100 nA.
save vout i(vcore) i(vbench)
tran 20n 120u
meas tran trial_start_v find v(vout) at=70u
meas tran trial_end_v find v(vout) at=120u
meas tran trial_core_a avg i(vcore) from=70u to=120u
meas tran trial_sink_a avg i(vbench) from=70u to=120u
let gain = (trial_end_v - trial_start_v) / (trial_sink_a - trial_core_a)
let offset = trial_sink_a - trial_core_a - 100n
let up = (1.252 - trial_start_v) / gain - offset
let down = (0.348 - trial_start_v) / gain - offset
alterparam iup = $&up
alterparam idown = $&down
reset

save vout x ctia_reset i(vcore) i(vbench)
tran 20n 180.2u
wrdata linearity.txt v(vout) v(x) v(ctia_reset) i(vcore) i(vbench)
.endc

.end
