* ---------------------------------------------------------------------------
* bias_gen.spice   reference split into OTA tail and CTIA bias lines
* ---------------------------------------------------------------------------
.subckt bias_gen vdd vss ibias ota_bias ctia_nbias ctia_pbias ctia_pcascode ctia_ncascode

* reference and its copies
XMref ibias         ibias         vss      vss sky130_fd_pr__nfet_01v8     W=2 L=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode, the ota_bias unit
XMsp  ctia_pbias    ibias         vss      vss sky130_fd_pr__nfet_01v8     W=2 L=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.0 uA copy into the PMOS unit
XMsc  ctia_pcascode ibias         vss      vss sky130_fd_pr__nfet_01v8     W=2 L=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.0 uA copy into the PMOS cascode replica

* PMOS unit and its copies
XMpb  ctia_pbias    ctia_pbias    vdd      vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ctia_pbias: 1.0 uA in each W=4 L=4 unit
XMso  ota_bias      ctia_pbias    vdd      vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.0 uA copy into the ota_bias diode
XMsn  ctia_nbias    ctia_pbias    vdd      vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.0 uA copy into the ctia_nbias diode
XMsk  ctia_ncascode ctia_pbias    vdd      vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.0 uA copy into the NMOS cascode replica

* NMOS unit diodes
XMota ota_bias      ota_bias      vss      vss sky130_fd_pr__nfet_01v8     W=2 L=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ota_bias: 1.0 uA in each W=2 L=4 unit
XMnb  ctia_nbias    ctia_nbias    vss      vss sky130_fd_pr__nfet_01v8     W=2 L=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ctia_nbias: the same unit, a line of its own

* cascode replicas
* Each gate line drops a long device in triode under a copy of the OTA's cascode
* at its own current density, so the sources and sinks keep 0.13 to 0.26 V of
* drain at every corner.
XMnkc ctia_ncascode ctia_ncascode ncas_mid vss sky130_fd_pr__nfet_01v8     W=2 L=1  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA per square, as the OTA's NMOS cascodes
XMnkb ncas_mid      ctia_ncascode vss      vss sky130_fd_pr__nfet_01v8     W=2 L=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long device in triode, sets the sinks' drain margin
XMpkc ctia_pcascode ctia_pcascode pcas_mid vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.25 uA per square, as the OTA's PMOS cascodes
XMpkb pcas_mid      ctia_pcascode vdd      vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long device in triode, sets the sources' drain margin

.ends
