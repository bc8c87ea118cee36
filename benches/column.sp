Felsa column, power-up and code 11 loaded through the register
* ---------------------------------------------------------------------------
* column.sp   whole column from power-up, offset bolometer at code 11
* ---------------------------------------------------------------------------
.include environment.spice
.include ../cells/felsa_column.spice

* references, bolometers and loads
Xref     vdd vbias vcm ibias felsa_references
Xbol     vdd bol_act bol_blind felsa_bolometers ratio={1/1.03}
Cout     vout     0 1p
Csdo     trim_sdo 0 5f

* register: reset, shift 1011 MSB first, load on the fifth edge
* The clock's rising edges carry extra points from 1.5 to 4.5 ns so that the
* time step resolves each flop's capture before the next one's output moves.
Vrst     rst_drive  0 pwl(0 0 12u 0 12.005u {vdd})
Rrst     rst_drive  trim_rst_n 1k
Vclk     clk_drive  0 pwl(0 0 61000n 0 61001.50n {vdd*0.30} 61001.75n {vdd*0.35} 61002.00n {vdd*0.40}
+                    61002.25n {vdd*0.45} 61002.50n {vdd*0.50} 61002.75n {vdd*0.55}
+                    61003.00n {vdd*0.60} 61003.25n {vdd*0.65} 61003.50n {vdd*0.70}
+                    61003.75n {vdd*0.75} 61004.00n {vdd*0.80} 61004.25n {vdd*0.85}
+                    61004.50n {vdd*0.90} 61005n {vdd} 61500n {vdd} 61505n 0 62000n 0
+                    62001.50n {vdd*0.30} 62001.75n {vdd*0.35} 62002.00n {vdd*0.40}
+                    62002.25n {vdd*0.45} 62002.50n {vdd*0.50} 62002.75n {vdd*0.55}
+                    62003.00n {vdd*0.60} 62003.25n {vdd*0.65} 62003.50n {vdd*0.70}
+                    62003.75n {vdd*0.75} 62004.00n {vdd*0.80} 62004.25n {vdd*0.85}
+                    62004.50n {vdd*0.90} 62005n {vdd} 62500n {vdd} 62505n 0 63000n 0
+                    63001.50n {vdd*0.30} 63001.75n {vdd*0.35} 63002.00n {vdd*0.40}
+                    63002.25n {vdd*0.45} 63002.50n {vdd*0.50} 63002.75n {vdd*0.55}
+                    63003.00n {vdd*0.60} 63003.25n {vdd*0.65} 63003.50n {vdd*0.70}
+                    63003.75n {vdd*0.75} 63004.00n {vdd*0.80} 63004.25n {vdd*0.85}
+                    63004.50n {vdd*0.90} 63005n {vdd} 63500n {vdd} 63505n 0 64000n 0
+                    64001.50n {vdd*0.30} 64001.75n {vdd*0.35} 64002.00n {vdd*0.40}
+                    64002.25n {vdd*0.45} 64002.50n {vdd*0.50} 64002.75n {vdd*0.55}
+                    64003.00n {vdd*0.60} 64003.25n {vdd*0.65} 64003.50n {vdd*0.70}
+                    64003.75n {vdd*0.75} 64004.00n {vdd*0.80} 64004.25n {vdd*0.85}
+                    64004.50n {vdd*0.90} 64005n {vdd} 64500n {vdd} 64505n 0 65000n 0
+                    65001.50n {vdd*0.30} 65001.75n {vdd*0.35} 65002.00n {vdd*0.40}
+                    65002.25n {vdd*0.45} 65002.50n {vdd*0.50} 65002.75n {vdd*0.55}
+                    65003.00n {vdd*0.60} 65003.25n {vdd*0.65} 65003.50n {vdd*0.70}
+                    65003.75n {vdd*0.75} 65004.00n {vdd*0.80} 65004.25n {vdd*0.85}
+                    65004.50n {vdd*0.90} 65005n {vdd} 65500n {vdd} 65505n 0)
Rclk     clk_drive  trim_clk 1k
Vsdi     sdi_drive  0 pwl(0 0 60.5u 0 60.505u {vdd} 61.5u {vdd} 61.505u 0 62.5u 0 62.505u {vdd}
+                     64.5u {vdd} 64.505u 0)
Rsdi     sdi_drive  trim_sdi 1k
Vload    load_drive 0 pwl(0 0 64.5u 0 64.505u {vdd} 65.5u {vdd} 65.505u 0)
Rload    load_drive trim_load 1k

* CTIA: reset rides the supply ramp, released at 70 us
Vreset   reset_drive 0 pwl(0 0 10u {vdd} 70u {vdd} 70.005u 0)
Rreset   reset_drive ctia_reset 1k

Xcolumn  vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset trim_clk trim_sdi trim_load
+        trim_rst_n trim_sdo vout felsa_column

* Cint is summed from its eight kit capacitors, whose value follows the
* corner, so the residual is read in charge and not against a nominal 10 pF.
.control
set wr_singlescale
set wr_vecnames
save vout vdd bol_act bol_blind v.xbol.vblind#branch xcolumn.code3 xcolumn.code2 xcolumn.code1 xcolumn.code0
tran 20n 125u

* Cint at this corner, from its eight kit capacitors
let cint1 = @c.xcolumn.xctia.xcint1.c1[capacitance]
let cint2 = @c.xcolumn.xctia.xcint2.c1[capacitance]
let cint3 = @c.xcolumn.xctia.xcint3.c1[capacitance]
let cint4 = @c.xcolumn.xctia.xcint4.c1[capacitance]
let cint5 = @c.xcolumn.xctia.xcint5.c1[capacitance]
let cint6 = @c.xcolumn.xctia.xcint6.c1[capacitance]
let cint7 = @c.xcolumn.xctia.xcint7.c1[capacitance]
let cint8 = @c.xcolumn.xctia.xcint8.c1[capacitance]
let cint = cint1 + cint2 + cint3 + cint4 + cint5 + cint6 + cint7 + cint8
echo "cint_farad = $&cint"
wrdata column.txt v(vout) v(vdd) v(bol_act) v(bol_blind) i(v.xbol.vblind) v(xcolumn.code3) v(xcolumn.code2) v(xcolumn.code1) v(xcolumn.code0)
.endc
.end
