* ---------------------------------------------------------------------------
* felsa_column.spice   Felsa column readout, top level
* ---------------------------------------------------------------------------
.include bias_gen.spice
.include skim_core.spice
.include ctia.spice
.include ../build/trim_register.spice

.subckt felsa_column vdd vss bol_act bol_blind vbias vcm ibias ctia_reset
+ trim_clk trim_sdi trim_load trim_rst_n trim_sdo vout

Xbias     vdd vss ibias ota_bias ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode bias_gen
Xcore     vdd vss vbias bol_act bol_act bol_blind bol_blind x code3 code2 code1 code0 ota_bias
+         skim_core
Xctia     vdd vss x x vcm ctia_reset vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode ctia

* register last, so that the analog blocks keep their mismatch draws
Xregister vdd vss trim_clk trim_sdi trim_load trim_rst_n code3 code2 code1 code0 trim_sdo
+         trim_register

.ends
