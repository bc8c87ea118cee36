Felsa bias loops, loop gain at both bolometer nodes
* ---------------------------------------------------------------------------
* loops.sp   AC loop gain of both bias loops and OTA headroom
* ---------------------------------------------------------------------------
.include environment.spice
.include column_op.spice

* references, bolometers and loads
Xref    vdd vbias vcm ibias felsa_references
Xbol    vdd bol_act bol_blind felsa_bolometers ratio=1
Cout    vout 0 1p

* CTIA held in reset on x, nominal code
Vreset  reset_drive 0 {vdd}
Rreset  reset_drive ctia_reset 1k
Xcode   code3 code2 code1 code0 code_sources

* column with each loop opened at its OTA's sense input
Xbias   vdd 0 ibias ota_bias ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode bias_gen
Xcore   vdd 0 vbias bol_act sense_act bol_blind sense_blind x code3 code2 code1 code0 ota_bias
+       skim_core
Xctia   vdd 0 x x vcm ctia_reset vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode ctia

* probes, series source from the bolometer node and shunt current at the input
Vprobe_act   sense_act   bol_act   dc 0 ac 0
Iprobe_act   sense_act   0         dc 0 ac 0
Vprobe_blind sense_blind bol_blind dc 0 ac 0
Iprobe_blind sense_blind 0         dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* OTA nets for the headroom margins
* Read by name, because an extracted netlist keeps no @m device parameters.
* The post script takes drain-source less a fixed saturation allowance.
op
let tail_active   = v(xcore.xactive.xota.tail)
let mirror_active = v(xcore.xactive.xota.mirror)
let gate_active   = v(xcore.xactive.gate)
let tail_blind    = v(xcore.xblind.xota.tail)
let mirror_blind  = v(xcore.xblind.xota.mirror)
let gate_blind    = v(xcore.xblind.gate)
echo "tail_active_v = $&tail_active"
echo "mirror_active_v = $&mirror_active"
echo "gate_active_v = $&gate_active"
echo "tail_blind_v = $&tail_blind"
echo "mirror_blind_v = $&mirror_blind"
echo "gate_blind_v = $&gate_blind"

* two probe runs for each loop
alter @vprobe_act[acmag] = 1
ac dec 20 10 100meg
wrdata loop_active_voltage.txt v(sense_act) i(vprobe_act)
alter @vprobe_act[acmag] = 0
alter @iprobe_act[acmag] = 1
ac dec 20 10 100meg
wrdata loop_active_current.txt v(sense_act) i(vprobe_act)
alter @iprobe_act[acmag] = 0

alter @vprobe_blind[acmag] = 1
ac dec 20 10 100meg
wrdata loop_blind_voltage.txt v(sense_blind) i(vprobe_blind)
alter @vprobe_blind[acmag] = 0
alter @iprobe_blind[acmag] = 1
ac dec 20 10 100meg
wrdata loop_blind_current.txt v(sense_blind) i(vprobe_blind)
.endc
.end
