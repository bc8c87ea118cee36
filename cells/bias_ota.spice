* ---------------------------------------------------------------------------
* bias_ota.spice   five-transistor OTA of the bolometer bias loops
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

.ends
