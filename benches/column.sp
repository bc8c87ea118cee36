Felsa column, power-up and code 11 loaded through the register, then its neighbour
* ---------------------------------------------------------------------------
* column.sp   whole column at code 11 and one code toward vcm
* ---------------------------------------------------------------------------
.include environment.spice
.include ../cells/felsa_column.spice

* references, bolometers and loads
Xref     vdd vbias vcm ibias felsa_references
Xbol     vdd bol_act bol_blind felsa_bolometers ratio={1/1.03}
Cout     vout     0 1p
Csdo     trim_sdo 0 5f

* register: reset, shift the code MSB first, load on the fifth edge
.param bit3=1 bit2=0 bit1=1 bit0=1
Vrst     rst_drive  0 pwl(0 0 12u 0 12.005u {vdd})
Rrst     rst_drive  trim_rst_n 1k
Vclk     clk_drive  0 pulse(0 {vdd} 61u 5n 5n 495n 1u 5)
Rclk     clk_drive  trim_clk 1k
Vsdi     sdi_drive  0 pwl(0 0 60.5u 0 60.505u {vdd*bit3} 61.5u {vdd*bit3} 61.505u {vdd*bit2}
+                     62.5u {vdd*bit2} 62.505u {vdd*bit1} 63.5u {vdd*bit1} 63.505u {vdd*bit0}
+                     64.5u {vdd*bit0} 64.505u 0)
Rsdi     sdi_drive  trim_sdi 1k
Vload    load_drive 0 pwl(0 0 64.5u 0 64.505u {vdd} 65.5u {vdd} 65.505u 0)
Rload    load_drive trim_load 1k


* timestep guard
* Every PWL corner is a breakpoint, after which ngspice takes short steps. The
* corners span 1.5 to 12 ns into each rising and each falling clock edge, so
* that the step stays below the flops' internal delays at every corner; a
* longer step lets data race through a flop within one edge.
Vstep    step 0 pwl(0 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0
+                    4.25n 0 4.5n 0 4.75n 0 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0 6.25n 0 6.5n 0 6.75n 0
+                    7n 0 7.25n 0 7.5n 0 7.75n 0 8n 0 8.25n 0 8.5n 0 8.75n 0 9n 0 9.25n 0 9.5n 0
+                    9.75n 0 10n 0 10.25n 0 10.5n 0 10.75n 0 11n 0 11.25n 0 11.5n 0 11.75n 0 12n 0
+                    501.5n 0 501.75n 0 502n 0 502.25n 0 502.5n 0 502.75n 0 503n 0 503.25n 0
+                    503.5n 0 503.75n 0 504n 0 504.25n 0 504.5n 0 504.75n 0 505n 0 505.25n 0
+                    505.5n 0 505.75n 0 506n 0 506.25n 0 506.5n 0 506.75n 0 507n 0 507.25n 0
+                    507.5n 0 507.75n 0 508n 0 508.25n 0 508.5n 0 508.75n 0 509n 0 509.25n 0
+                    509.5n 0 509.75n 0 510n 0 510.25n 0 510.5n 0 510.75n 0 511n 0 511.25n 0
+                    511.5n 0 511.75n 0 512n 0 1u 0) td=61u r=0
Rstep    step 0 1meg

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

* neighbour toward vcm
* Code 12 where code 11's run fell and code 10 where it rose, so the second
* run needs at most one LSB of swing. The post script checks the step of the
* two integrations against 0.01 i_b t / Cint.
meas tran kept_begin_v find v(vout) at=72u
meas tran kept_end_v find v(vout) at=118u
if kept_begin_v > kept_end_v
  alterparam bit3 = 1
  alterparam bit2 = 1
  alterparam bit1 = 0
  alterparam bit0 = 0
else
  alterparam bit3 = 1
  alterparam bit2 = 0
  alterparam bit1 = 1
  alterparam bit0 = 0
end
reset
tran 20n 125u
wrdata step.txt v(vout) v(vdd) i(v.xbol.vblind) v(xcolumn.code3) v(xcolumn.code2) v(xcolumn.code1) v(xcolumn.code0)
.endc
.end
