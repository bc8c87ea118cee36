Felsa trim DAC, skimmed current at every code
* ---------------------------------------------------------------------------
* dac.sp   trim DAC at sixteen operating points
* ---------------------------------------------------------------------------
.include environment.spice
.include column_op.spice

* references, bolometers and loads
Xref    vdd vbias vcm ibias felsa_references
Xbol    vdd bol_act bol_blind felsa_bolometers ratio=1
Cout    vout 0 1p

* CTIA held in reset, residual read in a 0 V source at x
Vreset  reset_drive 0 {vdd}
Rreset  reset_drive ctia_reset 1k
Vx      x_core x_ctia 0

Xcode   code3 code2 code1 code0 code_sources
Xcolumn vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset x_core x_ctia
+       code3 code2 code1 code0 vout column_op

.control
set wr_singlescale
set wr_vecnames
unset appendwrite
let step = 0
while step < 16
  let b3 = floor(step/8)
  let b2 = floor(step/4) - 2*b3
  let b1 = floor(step/2) - 4*b3 - 2*b2
  let b0 = step - 8*b3 - 4*b2 - 2*b1
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  op
  let code = step
  wrdata dac.txt code v(vdd) v(code3) v(code2) v(code1) v(code0)
+ i(v.xbol.vactive) i(v.xbol.vblind) i(vx)
  set appendwrite
  unset wr_vecnames
  let step = step + 1
end
.endc
.end
