* ---------------------------------------------------------------------------
* bias_ota.spice   bias-loop OTA with its slew boost
* ---------------------------------------------------------------------------
.subckt bias_ota vdd vss inp inn out ota_bias

* tail
XMtail  tail   ota_bias vss  vss sky130_fd_pr__nfet_01v8     W=2  L=4  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ the ota_bias unit, 1.0 uA

* input pair
XMinp   mirror inp      tail vss sky130_fd_pr__nfet_01v8     W=8  L=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 64 um2, moderate inversion
XMinn   out    inn      tail vss sky130_fd_pr__nfet_01v8     W=8  L=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XMinp

* mirror load
XMloadp mirror mirror   vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74  $ lvt for headroom, 400 um2 for offset
XMloadn out    mirror   vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74  $ matched to XMloadp

* compensation
* Returned to vdd because the pass-device gate it holds is referred to vdd.
XCc1    out    vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 4 x 1.82 pF, 30 um is the generator's limit
XCc2    out    vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ as XCc1
XCc3    out    vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ as XCc1
XCc4    out    vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ as XCc1

* slew boost
* After a bad row the pass-device gate lies up to 0.7 V from its working
* point, and the tail alone slews it at 0.14 V/us. The boost pair sees the
* same inputs, and each of its loads takes three quarters of its tail, so it
* is idle within about 40 mV of balance and then steers 1 uA into or out of
* the output. Idle, it adds no noise and leaves the loop gain alone.
XMbtail  btail  ota_bias vss   vss sky130_fd_pr__nfet_01v8    W=4   L=4   nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16  $ two ota_bias units, 2 uA
XMbp     boost  inp      btail vss sky130_fd_pr__nfet_01v8    W=4   L=1   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ weak inversion, 2.5 mV offset against a 40 mV dead zone
XMbn     cut    inn      btail vss sky130_fd_pr__nfet_01v8    W=4   L=1   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ matched to XMbp
XMrefn   pref   ota_bias vss   vss sky130_fd_pr__nfet_01v8    W=2   L=4   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ one ota_bias unit, 1 uA
XMrefp   pref   pref     vdd   vdd sky130_fd_pr__pfet_01v8    W=2   L=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 1 uA reference, standard threshold for low leakage
XMbload  boost  pref     vdd   vdd sky130_fd_pr__pfet_01v8    W=3   L=2   nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 1.5 uA, three quarters of the boost tail
XMcload  cut    pref     vdd   vdd sky130_fd_pr__pfet_01v8    W=3   L=2   nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ as XMbload
XMlimit  limit  pref     vdd   vdd sky130_fd_pr__pfet_01v8    W=2   L=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ boost held to 1 uA, as 2 uA overshoots on the 3 pF line at -20 C

* up: into the output while the bias is high
XMup     out    boost    limit vdd sky130_fd_pr__pfet_01v8    W=1   L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ off while boost sits near vdd

* down: out of the output while the bias is low, to one pfet threshold above vss
XMdnp    sink   cut      limit vdd sky130_fd_pr__pfet_01v8    W=1   L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ off while cut sits near vdd
XMdnd    sink   sink     vss   vss sky130_fd_pr__nfet_01v8    W=1   L=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 1 uA diode
XMdn     floor  sink     vss   vss sky130_fd_pr__nfet_01v8    W=1   L=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 1 uA out of the output
XMfloor  out    vss      floor vdd sky130_fd_pr__pfet_01v8    W=1   L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ stops the boost about a pfet threshold above vss

.ends
