* ---------------------------------------------------------------------------
* trim_dac.spice   binary trim legs steered to x or dumped to vdd
* ---------------------------------------------------------------------------
.subckt trim_dac vdd vss gate cascode x code3 code2 code1 code0

* legs of separate 2/7 mirror units, as drawn and extracted, and 2/1 cascodes
XMleg3_1   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 mirror units, one instance each
XMleg3_2   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg3_1
XMleg3_3   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg3_1
XMleg3_4   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg3_1
XMleg3_5   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg3_1
XMleg3_6   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg3_1
XMleg3_7   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg3_1
XMleg3_8   bott3 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg3_1
XMcas3     leg3  cascode bott3 vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9  pd=18.32 ps=22.9  $ 8 cascode units
XMleg2_1   bott2 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 mirror units
XMleg2_2   bott2 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg2_1
XMleg2_3   bott2 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg2_1
XMleg2_4   bott2 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg2_1
XMcas2     leg2  cascode bott2 vss sky130_fd_pr__nfet_01v8 W=8  L=1 nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74  $ 4 cascode units
XMleg1_1   bott1 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 mirror units
XMleg1_2   bott1 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMleg1_1
XMcas1     leg1  cascode bott1 vss sky130_fd_pr__nfet_01v8 W=4  L=1 nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16  $ 2 cascode units
XMleg0     bott0 gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 mirror unit
XMcas0     leg0  cascode bott0 vss sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1 cascode unit

* steering switches
XMon3   x     code3   leg3  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L=0.5 for low leakage at 80 C
XMdump3 vdd   code3b  leg3  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMon3
XMon2   x     code2   leg2  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMon3
XMdump2 vdd   code2b  leg2  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMon3
XMon1   x     code1   leg1  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMon3
XMdump1 vdd   code1b  leg1  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMon3
XMon0   x     code0   leg0  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMon3
XMdump0 vdd   code0b  leg0  vss sky130_fd_pr__nfet_01v8 W=1  L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMon3

* complements
XMinvp3 code3b code3  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet width, static load only
XMinvn3 code3b code3  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, static load only
XMinvp2 code2b code2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet width, static load only
XMinvn2 code2b code2  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, static load only
XMinvp1 code1b code1  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet width, static load only
XMinvn1 code1b code1  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, static load only
XMinvp0 code0b code0  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet width, static load only
XMinvn0 code0b code0  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, static load only

.ends
