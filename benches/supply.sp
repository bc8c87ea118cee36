Felsa column, supply current while integrating with the clock stopped
* ---------------------------------------------------------------------------
* supply.sp   idle supply current of the whole column
* ---------------------------------------------------------------------------
.include environment.spice
.include ../cells/felsa_column.spice

* references, bolometers and loads
Xref     vdd vbias vcm ibias felsa_references
Xbol     vdd bol_act bol_blind felsa_bolometers
Cout     vout     0 1p
Csdo     trim_sdo 0 5f

* register held at its reset code 8, clock stopped low
Vrst     rst_drive  0 pwl(0 0 12u 0 12.005u {vdd})
Rrst     rst_drive  trim_rst_n 1k
Vclk     clk_drive  0 0
Rclk     clk_drive  trim_clk 1k
Vsdi     sdi_drive  0 0
Rsdi     sdi_drive  trim_sdi 1k
Vload    load_drive 0 0
Rload    load_drive trim_load 1k

* CTIA released at 60 us
Vreset   reset_drive 0 pwl(0 0 10u {vdd} 60u {vdd} 60.005u 0)
Rreset   reset_drive ctia_reset 1k

Xcolumn  vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset trim_clk trim_sdi trim_load
+        trim_rst_n trim_sdo vout felsa_column

* The supply source sits inside the references, so its current is negative
* while it delivers. The average runs over 30 us of integration.
.control
save v.xref.vsupply#branch vout
tran 20n 100u
meas tran supply avg i(v.xref.vsupply) from=70u to=100u
meas tran vout_end find v(vout) at=100u
let idd_ua = -supply * 1e6
echo "idd_ua = $&idd_ua"
echo "vout_end_v = $&vout_end"
.endc
.end
