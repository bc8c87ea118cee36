CTIA loop gain in reset and integrate, two-run probe between x and sense
* ---------------------------------------------------------------------------
* ctia_stability.sp   CTIA loop gain, reset and integrate phases
* ---------------------------------------------------------------------------
.include environment.spice
.include column_op.spice

* references, bolometers and code 8
Xref    vdd vbias vcm ibias felsa_references
Xbolo   vdd bol_act bol_blind felsa_bolometers ratio=1
Xcode   code3 code2 code1 code0 code_sources

* column blocks in felsa_column order, x opened at the CTIA input
Xbias   vdd 0 ibias ota_bias ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode bias_gen
Xcore   vdd 0 vbias bol_act bol_act bol_blind bol_blind x code3 code2 code1 code0 ota_bias
+       skim_core
Xctia   vdd 0 x sense vcm reset vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode ctia

* loads and reset drive
Cload   vout   0     1p
Vreset  rdrive 0     dc {vdd}
Rreset  rdrive reset 1k

* Holds the integrate phase at its DC point and is open above a few hertz. It
* stays in for the reset phase, where it only parallels the closed switch.
Lhold   x      vout  1g

* probe, x drives and sense is the load side
Vprobe  sense  x     dc 0 ac 1
Iprobe  sense  0     dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Sweeps start at 1 kHz because the core's output resistance on x lifts the
* integrate-phase loop gain below it, with 50 degrees of lead at 100 Hz and 80 C.

* reset phase
ac dec 40 1k 1g
wrdata reset_v.txt v(sense) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
wrdata reset_i.txt v(sense) i(vprobe)

* integrate phase
alter vreset dc = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
op
let vout_dc_v = v(vout)
print vout_dc_v
ac dec 40 1k 1g
wrdata integrate_v.txt v(sense) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
wrdata integrate_i.txt v(sense) i(vprobe)
.endc

.end
