Felsa bias generator alone, bias currents and drain voltages of its loads
* ---------------------------------------------------------------------------
* bias_gen.sp   bias lines into the column's own core and CTIA
* ---------------------------------------------------------------------------
.include environment.spice

* references, matched bolometers and code 8, CTIA in reset
Xref    vdd vbias vcm ibias felsa_references
Xbolo   vdd bol_act bol_blind felsa_bolometers ratio=1
Vcode3  code3 0 {vdd}
Vcode2  code2 0 0
Vcode1  code1 0 0
Vcode0  code0 0 0
Vreset  reset_drive 0 {vdd}
Rreset  reset_drive ctia_reset 1k
Cout    vout 0 1p

* bias generator, loaded by the column's core and CTIA
Xbias   vdd 0 ibias ota_bias ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode bias_gen
Xcore   vdd 0 vbias bol_act bol_act bol_blind bol_blind x code3 code2 code1 code0 ota_bias
+       skim_core
Xctia   vdd 0 x x vcm ctia_reset vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode ctia

.control
op

* bias lines
print v(ota_bias) v(ctia_nbias) v(ctia_pbias) v(ctia_pcascode) v(ctia_ncascode)

* currents set by each line, read in the loads (the kit's pfets report
* magnitudes)
let loop_active_tail_a = @m.xcore.xactive.xota.xmtail.msky130_fd_pr__nfet_01v8[id]
let loop_blind_tail_a  = @m.xcore.xblind.xota.xmtail.msky130_fd_pr__nfet_01v8[id]
let ctia_tail_a        = @m.xctia.xota.xmtail.msky130_fd_pr__nfet_01v8[id]
let ctia_source_a_a    = @m.xctia.xota.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let ctia_source_b_a    = @m.xctia.xota.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
print loop_active_tail_a loop_blind_tail_a ctia_tail_a ctia_source_a_a ctia_source_b_a

* drain-source voltage of each current source, a magnitude for the pfets too
let loop_active_tail_vds_v = @m.xcore.xactive.xota.xmtail.msky130_fd_pr__nfet_01v8[vds]
let loop_blind_tail_vds_v  = @m.xcore.xblind.xota.xmtail.msky130_fd_pr__nfet_01v8[vds]
let ctia_tail_vds_v        = @m.xctia.xota.xmtail.msky130_fd_pr__nfet_01v8[vds]
let ctia_source_a_vds_v    = @m.xctia.xota.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]
let ctia_source_b_vds_v    = @m.xctia.xota.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]
let ctia_sink_a_vds_v      = @m.xctia.xota.xmsa.msky130_fd_pr__nfet_01v8[vds]
let ctia_sink_b_vds_v      = @m.xctia.xota.xmsb.msky130_fd_pr__nfet_01v8[vds]
print loop_active_tail_vds_v loop_blind_tail_vds_v ctia_tail_vds_v
print ctia_source_a_vds_v ctia_source_b_vds_v ctia_sink_a_vds_v ctia_sink_b_vds_v
.endc

.end
