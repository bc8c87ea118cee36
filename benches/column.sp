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

* register: reset, then two loads of four bits MSB first
* Code 11 is shifted from 60.5 us and loaded on the fifth rising edge at 65 us.
* Its neighbour is shifted 60 us later. Data changes on the falling edges.
.param bit3=1 bit2=0 bit1=1 bit0=1
Vrst     rst_drive  0 pwl(0 0 12u 0 12.005u {vdd})
Rrst     rst_drive  trim_rst_n 1k
Vclk     clk_drive  clk_second pulse(0 {vdd} 61u 5n 5n 495n 1u 5)
Vclk2    clk_second 0          pulse(0 {vdd} 121u 5n 5n 495n 1u 5)
Rclk     clk_drive  trim_clk 1k
Vload    load_drive 0 pwl(0 0 64.5u 0 64.505u {vdd} 65.5u {vdd} 65.505u 0
+                         124.5u 0 124.505u {vdd} 125.5u {vdd} 125.505u 0)
Rload    load_drive trim_load 1k

* serial data
* The neighbour is code 12 or code 10, which differ only in their middle two
* bits. Each of those bits comes from its own source through Esdi2 or Esdi1,
* and the control block sets one of the two gains to 1 once the first
* integration has ended. Left at 0, both give code 8, which the post script
* refuses as no neighbour.
Vsdi     sdi_common 0 pwl(0 0 60.5u 0 60.505u {vdd*bit3} 61.5u {vdd*bit3} 61.505u {vdd*bit2}
+                         62.5u {vdd*bit2} 62.505u {vdd*bit1} 63.5u {vdd*bit1} 63.505u {vdd*bit0}
+                         64.5u {vdd*bit0} 64.505u 0
+                         120.5u 0 120.505u {vdd} 121.5u {vdd} 121.505u 0)
Vbit2    sdi_bit2   0 pwl(0 0 121.5u 0 121.505u {vdd} 122.5u {vdd} 122.505u 0)
Vbit1    sdi_bit1   0 pwl(0 0 122.5u 0 122.505u {vdd} 123.5u {vdd} 123.505u 0)
Esdi2    sdi_two    sdi_common sdi_bit2 0 0
Esdi1    sdi_drive  sdi_two    sdi_bit1 0 0
Rsdi     sdi_drive  trim_sdi 1k

* CTIA: reset rides the supply ramp and is released at 70 us, then reset
* again from 119 us to 130 us around the second load
Vreset   reset_drive 0 pwl(0 0 10u {vdd} 70u {vdd} 70.005u 0
+                          119u 0 119.005u {vdd} 130u {vdd} 130.005u 0)
Rreset   reset_drive ctia_reset 1k

* timestep guard
* Every PWL corner is a breakpoint, after which ngspice takes short steps. The
* corners span 1.5 to 12 ns into an edge, so that the step stays below the
* flops' internal delays at every corner; a longer step lets data race
* through a flop within one edge. Only the ten edges of each clock burst get
* them, and the rest of the run takes steps of up to 2 us.
.subckt guard_edge at=0
Vcorners corners 0 pwl(1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0 3.25n 0 3.5n 0 3.75n 0
+                      4n 0 4.25n 0 4.5n 0 4.75n 0 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0 6.25n 0
+                      6.5n 0 6.75n 0 7n 0 7.25n 0 7.5n 0 7.75n 0 8n 0 8.25n 0 8.5n 0 8.75n 0
+                      9n 0 9.25n 0 9.5n 0 9.75n 0 10n 0 10.25n 0 10.5n 0 10.75n 0 11n 0
+                      11.25n 0 11.5n 0 11.75n 0 12n 0) td={at}
Rcorners corners 0 1meg
.ends

.subckt guard_burst at=0
Xedge1   guard_edge at={at}
Xedge2   guard_edge at={at+0.5u}
Xedge3   guard_edge at={at+1u}
Xedge4   guard_edge at={at+1.5u}
Xedge5   guard_edge at={at+2u}
Xedge6   guard_edge at={at+2.5u}
Xedge7   guard_edge at={at+3u}
Xedge8   guard_edge at={at+3.5u}
Xedge9   guard_edge at={at+4u}
Xedge10  guard_edge at={at+4.5u}
.ends

Xkept    guard_burst at=61u
Xother   guard_burst at=121u

Xcolumn  vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset trim_clk trim_sdi trim_load
+        trim_rst_n trim_sdo vout felsa_column

* Cint is summed from the kit capacitors between x and vout, whose value
* follows the corner, so the residual is read in charge and not against a
* nominal 10 pF. An extraction renames them, so they are found by their
* nodes in the expanded listing, and their values are listed by show with
* altshow set, which prints each name whole.
.control
set wr_singlescale
set wr_vecnames
save vout vdd bol_act bol_blind v.xbol.vblind#branch xcolumn.code3 xcolumn.code2 xcolumn.code1 xcolumn.code0

* first integration, 72 to 118 us
* The run stops at its first point past 118 us. The next breakpoint is the
* CTIA reset at 119 us, and the first bit that depends on the choice is
* shifted at 121.5 us.
stop when time > 118u
tran 20n 180u 0 2u

* neighbour toward vcm
* Code 12 where code 11's integration fell and code 10 where it rose, so the
* second integration needs at most one LSB of swing. The post script checks
* the step of the two integrations against 0.01 i_b t / Cint. The stop is
* deleted before the run resumes, or it would stop again at every point.
meas tran kept_begin_v find v(vout) at=72u
meas tran kept_end_v find v(vout) at=118u
if kept_begin_v > kept_end_v
  alter esdi2 gain = 1
else
  alter esdi1 gain = 1
end
delete all
resume

* every capacitor's value at this corner, and its nodes, for Cint
set altshow
show c : capacitance > capacitors.txt
listing e > listing.txt
wrdata column.txt v(vout) v(vdd) v(bol_act) v(bol_blind) i(v.xbol.vblind) v(xcolumn.code3) v(xcolumn.code2) v(xcolumn.code1) v(xcolumn.code0)
.endc
.end
