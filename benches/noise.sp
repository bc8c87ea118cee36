Felsa column, input-referred current noise
* ---------------------------------------------------------------------------
* noise.sp   input-referred current noise over 10 kHz, from .noise
* ---------------------------------------------------------------------------
.include environment.spice
.include column_op.spice

.param bolometer_noise=0

* references, bolometers and loads
Xref     vdd vbias vcm ibias felsa_references
Xbol     vdd bol_act bol_blind felsa_bolometers noisy={bolometer_noise}
Cout     vout 0 1p
Xcode    code3 code2 code1 code0 code_sources

* CTIA integrating, held at its DC point by the bench inductor
Vreset   reset_drive 0 0
Rreset   reset_drive ctia_reset 1k
Vx       x_core x_ctia 0
Lhold    x_ctia vout 1e9
Iin      0 x_ctia dc 0 ac 1

Xcolumn  vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset x_core x_ctia code3 code2 code1 code0
+        vout column_op

* The band starts at 10 Hz, above the 1.6 Hz resonance of the inductor with
* Cint. Run 1 has silent bolometers, run 2 adds their noise.
.control
noise v(vout) Iin dec 20 10 10k
let in_rms_pa = inoise_total * 1e12
echo "in_rms_pa = $&in_rms_pa"
set macro = $&in_rms_pa

alterparam bolometer_noise=1
reset
noise v(vout) Iin dec 20 10 10k
let total_rms_pa = inoise_total * 1e12
let bolometers_rms_pa = sqrt(total_rms_pa^2 - $macro^2)
echo "bolometers_rms_pa = $&bolometers_rms_pa"
.endc
.end
