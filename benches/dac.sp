Felsa trim DAC, skimmed current at every code
* ---------------------------------------------------------------------------
* dac.sp   trim DAC at sixteen operating points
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

Xcode   code3 code2 code1 code0 code_sources
Xcolumn vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset x_core x_ctia
+       code3 code2 code1 code0 vout column_op

* The code sources are altered in place, never through alterparam and reset,
* because a reset parses the whole netlist again, which takes longer than
* the sixteen operating points on the extracted core.
.control
set wr_singlescale
set wr_vecnames
unset appendwrite
let supply = @v.xref.vsupply[dc]
let step = 0
while step < 16
  let b3 = floor(step/8)
  let b2 = floor(step/4) - 2*b3
  let b1 = floor(step/2) - 4*b3 - 2*b2
  let b0 = step - 8*b3 - 4*b2 - 2*b1
  let level3 = supply*b3
  let level2 = supply*b2
  let level1 = supply*b1
  let level0 = supply*b0
  alter v.xcode.vcode3 dc = $&level3
  alter v.xcode.vcode2 dc = $&level2
  alter v.xcode.vcode1 dc = $&level1
  alter v.xcode.vcode0 dc = $&level0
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
