* ---------------------------------------------------------------------------
* bias_loop.spice   bolometer bias loop, OTA and PMOS pass device
* ---------------------------------------------------------------------------
.include bias_ota.spice

.subckt bias_loop vdd vss vbias bol sense drain ota_bias

Xota   vdd vss vbias sense gate ota_bias bias_ota

* pass device
XMpass drain gate bol bol sky130_fd_pr__pfet_01v8_lvt W=500 L=0.5 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1  $ W/L 1000, deep weak inversion

.ends
