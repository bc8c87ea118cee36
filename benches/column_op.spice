* ---------------------------------------------------------------------------
* column_op.spice   analog column with x opened and code pins brought out
* ---------------------------------------------------------------------------
* Same blocks, order and instance names as felsa_column, so a seed draws the
* same mismatch. The register is left out: operating points drive the code.
.subckt column_op vdd vss bol_act bol_blind vbias vcm ibias ctia_reset x_core x_ctia
+ code3 code2 code1 code0 vout

Xbias   vdd vss ibias ota_bias ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode bias_gen
Xcore   vdd vss vbias bol_act bol_act bol_blind bol_blind x_core code3 code2 code1 code0 ota_bias
+       skim_core
Xctia   vdd vss x_ctia x_ctia vcm ctia_reset vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode ctia

.ends

* ---------------------------------------------------------------------------
* code pins from bench sources through 1 kOhm
* ---------------------------------------------------------------------------
.param bit3=1 bit2=0 bit1=0 bit0=0
.subckt code_sources code3 code2 code1 code0
Vcode3 drive3 0 {vdd*bit3}
Vcode2 drive2 0 {vdd*bit2}
Vcode1 drive1 0 {vdd*bit1}
Vcode0 drive0 0 {vdd*bit0}
Rcode3 drive3 code3 1k
Rcode2 drive2 code2 1k
Rcode1 drive1 code1 1k
Rcode0 drive0 code0 1k
.ends
