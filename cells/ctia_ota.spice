* ---------------------------------------------------------------------------
* ctia_ota.spice   folded-cascode OTA of the CTIA
* ---------------------------------------------------------------------------
.subckt ctia_ota vdd vss inp inn out nbias pbias pcascode ncascode

* tail
XMtail tail   nbias    vss    vss sky130_fd_pr__nfet_01v8     W=16 L=4 nf=8  ad=2.32 as=2.9   pd=18.32 ps=22.9   $ 8 units of ctia_nbias, 8 uA

* input pair
XMinp  fold_a inp      tail   vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ weak inversion, tail above 0.25 V at ss and -20 C
XMinn  fold_b inn      tail   vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ matched to XMinp

* folding sources
XMpa   fold_a pbias    vdd    vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=10 ad=5.8  as=6.96  pd=42.9  ps=51.48  $ 10 units of ctia_pbias, 10 uA
XMpb   fold_b pbias    vdd    vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=10 ad=5.8  as=6.96  pd=42.9  ps=51.48  $ matched to XMpa

* PMOS cascodes
XMca   mirror pcascode fold_a vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=6  ad=3.48 as=4.64  pd=25.74 ps=34.32  $ 0.25 uA per square, as the bias replica
XMcb   out    pcascode fold_b vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=6  ad=3.48 as=4.64  pd=25.74 ps=34.32  $ matched to XMca

* NMOS cascodes
XMka   mirror ncascode sink_a vss sky130_fd_pr__nfet_01v8     W=12 L=1 nf=6  ad=1.74 as=2.32  pd=13.74 ps=18.32  $ 0.5 uA per square, as the bias replica
XMkb   out    ncascode sink_b vss sky130_fd_pr__nfet_01v8     W=12 L=1 nf=6  ad=1.74 as=2.32  pd=13.74 ps=18.32  $ matched to XMka

* mirror sinks, gates on the cascode drain
XMsa   sink_a mirror   vss    vss sky130_fd_pr__nfet_01v8     W=12 L=4 nf=6  ad=1.74 as=2.32  pd=13.74 ps=18.32  $ L=4 for output resistance and matching
XMsb   sink_b mirror   vss    vss sky130_fd_pr__nfet_01v8     W=12 L=4 nf=6  ad=1.74 as=2.32  pd=13.74 ps=18.32  $ matched to XMsa

.ends
