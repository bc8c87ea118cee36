* ---------------------------------------------------------------------------
* skim_core.spice   bias loops, blind mirror and trim DAC
* ---------------------------------------------------------------------------
.include bias_loop.spice
.include blind_mirror.spice
.include trim_dac.spice

.subckt skim_core vdd vss vbias bol_act sense_act bol_blind sense_blind x
+ code3 code2 code1 code0 ota_bias

* bias loops
Xactive vdd vss vbias bol_act   sense_act   x         ota_bias bias_loop
Xblind  vdd vss vbias bol_blind sense_blind mirror_in ota_bias bias_loop

* skim, 0.92 i_b and code x 0.01 i_b
Xmirror vss mirror_in x ota_bias blind_mirror
Xdac    vdd vss mirror_in ota_bias x code3 code2 code1 code0 trim_dac

.ends
