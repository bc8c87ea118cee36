* ---------------------------------------------------------------------------
* blind_mirror.spice   low-voltage cascode mirror of the blind current
* ---------------------------------------------------------------------------
.subckt blind_mirror vss in out cascode

* The cascode gate is ota_bias, 0.62 to 0.73 V. The 2/1 cascode unit has
* seven times the W/L of the 2/7 mirror unit, so it leaves the mirror devices
* 0.16 to 0.20 V of drain at every corner, from -20 to 80 C.

* input, 100 units
XMcasin  in    cascode bottin  vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=100 ad=29    as=29.58 pd=229   ps=233.6  $ 100 cascode units of 2/1, seven times the mirror unit's W/L
XMin     bottin in     vss     vss sky130_fd_pr__nfet_01v8 W=200 L=7 nf=100 ad=29    as=29.58 pd=229   ps=233.6  $ 1,400 um2, weak inversion

* main output, 92 units
XMcasout out   cascode bottout vss sky130_fd_pr__nfet_01v8 W=184 L=1 nf=92  ad=26.68 as=27.26 pd=210.7 ps=215.3  $ 92 cascode units
XMout    bottout in    vss     vss sky130_fd_pr__nfet_01v8 W=184 L=7 nf=92  ad=26.68 as=27.26 pd=210.7 ps=215.3  $ 1,288 um2

* wire load estimates
Cwire_in  in      vss 40f  $ gate line across the array
Cwire_cas cascode vss 40f  $ cascode line across the array

.ends
