Felsa residual before trim, matched bolometers at code 8
* ---------------------------------------------------------------------------
* residual.sp   residual into the CTIA input at nominal code
* ---------------------------------------------------------------------------
.include environment.spice
.include column_op.spice
.include column_op_nodesets.spice

* references, bolometers and loads
Xref    vdd vbias vcm ibias felsa_references
Xbol    vdd bol_act bol_blind felsa_bolometers ratio=1
Cout    vout 0 1p

* CTIA held in reset, residual read in a 0 V source at x
Vreset  reset_drive 0 {vdd}
Rreset  reset_drive ctia_reset 1k
Vx      x_core x_ctia 0

* code 8 from the bench
Xcode   code3 code2 code1 code0 code_sources
Xcolumn vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset x_core x_ctia
+       code3 code2 code1 code0 vout column_op

.control
op
let residual = 100 * i(vx) / i(v.xbol.vblind)
let blind = 1e6 * i(v.xbol.vblind)
echo "residual_pct = $&residual"
echo "blind_ua = $&blind"
.endc
.end
