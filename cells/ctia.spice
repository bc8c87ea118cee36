* ---------------------------------------------------------------------------
* ctia.spice   capacitive transimpedance amplifier with reset switch
* ---------------------------------------------------------------------------
.include ctia_ota.spice

.subckt ctia vdd vss x sense vcm reset vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode

* amplifier
Xota   vdd vss vcm sense vout ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode ctia_ota

* integrating capacitor, 8 units of 1.25 pF
XCint1 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ bottom plate (c1, met3) on vout; the area of a 24.85 um square in a shape that stacks eight in the 34 um column
XCint2 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ as XCint1
XCint3 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ as XCint1
XCint4 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ as XCint1
XCint5 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ as XCint1
XCint6 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ as XCint1
XCint7 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ as XCint1
XCint8 x vout sky130_fd_pr__cap_mim_m3_1 W=30    L=20.58  $ as XCint1

* reset switch, closed while reset is high
XMsn   x        vclose   vout vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 kOhm with its pair at ss, 1.62 V and -20 C
XMsp   x        vclose_n vout vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, so both halves conduct at 0.8 V at ss

* switch drivers
XMd1n  vclose_n reset    vss  vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives the switch gates only
XMd1p  vclose_n reset    vdd  vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet width, balanced edges
XMd2n  vclose   vclose_n vss  vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives the switch gates only
XMd2p  vclose   vclose_n vdd  vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet width, balanced edges

.ends
