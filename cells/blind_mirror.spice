* ---------------------------------------------------------------------------
* blind_mirror.spice   low-voltage cascode mirror of the blind current
* ---------------------------------------------------------------------------
.subckt blind_mirror vss in out cascode

* The cascode gate is ota_bias, 0.62 to 0.73 V. The 2/1 cascode unit has
* seven times the W/L of the 2/7 mirror unit, so it leaves the mirror devices
* 0.16 to 0.20 V of drain at every corner, from -20 to 80 C.

* Every mirror device is a separate 2/7 unit, as drawn and extracted. The kit
* scales its corner threshold shift by an instance's width, so units of one
* width keep the ratio exact at the skewed sections, and each unit draws its
* own mismatch.

* cascodes
XMcasin  in    cascode bottin  vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=100 ad=29    as=29.58 pd=229   ps=233.6  $ 100 cascode units of 2/1, seven times the mirror unit's W/L
XMcasout out   cascode bottout vss sky130_fd_pr__nfet_01v8 W=184 L=1 nf=92  ad=26.68 as=27.26 pd=210.7 ps=215.3  $ 92 cascode units

* input, 100 units
XMin1     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1,400 um2 over 100 units, weak inversion
XMin2     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin3     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin4     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin5     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin6     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin7     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin8     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin9     bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin10    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin11    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin12    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin13    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin14    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin15    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin16    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin17    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin18    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin19    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin20    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin21    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin22    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin23    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin24    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin25    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin26    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin27    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin28    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin29    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin30    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin31    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin32    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin33    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin34    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin35    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin36    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin37    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin38    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin39    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin40    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin41    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin42    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin43    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin44    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin45    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin46    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin47    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin48    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin49    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin50    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin51    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin52    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin53    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin54    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin55    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin56    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin57    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin58    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin59    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin60    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin61    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin62    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin63    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin64    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin65    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin66    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin67    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin68    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin69    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin70    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin71    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin72    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin73    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin74    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin75    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin76    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin77    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin78    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin79    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin80    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin81    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin82    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin83    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin84    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin85    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin86    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin87    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin88    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin89    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin90    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin91    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin92    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin93    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin94    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin95    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin96    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin97    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin98    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin99    bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1
XMin100   bottin  in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMin1

* main output, 92 units
XMout1    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1,288 um2 over 92 units
XMout2    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout3    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout4    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout5    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout6    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout7    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout8    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout9    bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout10   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout11   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout12   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout13   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout14   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout15   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout16   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout17   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout18   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout19   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout20   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout21   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout22   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout23   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout24   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout25   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout26   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout27   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout28   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout29   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout30   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout31   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout32   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout33   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout34   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout35   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout36   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout37   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout38   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout39   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout40   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout41   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout42   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout43   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout44   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout45   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout46   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout47   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout48   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout49   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout50   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout51   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout52   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout53   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout54   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout55   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout56   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout57   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout58   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout59   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout60   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout61   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout62   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout63   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout64   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout65   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout66   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout67   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout68   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout69   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout70   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout71   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout72   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout73   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout74   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout75   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout76   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout77   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout78   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout79   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout80   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout81   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout82   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout83   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout84   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout85   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout86   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout87   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout88   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout89   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout90   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout91   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1
XMout92   bottout in vss vss sky130_fd_pr__nfet_01v8 W=2 L=7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMout1

.ends
