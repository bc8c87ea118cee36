* ---------------------------------------------------------------------------
* column_op_nodesets.spice   Newton start for column_op, CTIA in reset
* ---------------------------------------------------------------------------
* For benches that instantiate column_op as Xcolumn on the nets bol_act,
* bol_blind, x_core, x_ctia and vout, with ctia_reset high.
* Every op starts its devices afresh, and from that start Newton throws the
* inner nodes of both low-voltage cascode mirrors tens of volts off, or rings
* on the drive of the CTIA's reset switch, so every op would fall back to gmin
* stepping. The bolometer nodes and the mirror inputs are set a little above
* their solutions, where no device starts cut off, x and vout at vcm and the
* switch drive at its rails. Nodesets steer the first iterations only.
* A net inside the CTIA's amplifier is named twice, as in the schematic and
* as in the CTIA's extraction, where the levels below the CTIA are joined by
* underscores. signoff renames such nets only for a drawn block placed at the
* deck's top level, and ngspice drops the nodeset on whichever name is absent.
.nodeset v(bol_act)={vdd-0.45} v(bol_blind)={vdd-0.45}
.nodeset v(x_core)=0.8 v(x_ctia)=0.8 v(vout)=0.8
.nodeset v(xcolumn.xcore.mirror_in)=0.55
.nodeset v(xcolumn.xctia.xota.mirror)=0.75 v(xcolumn.xctia.xota_mirror)=0.75
.nodeset v(xcolumn.xctia.vclose)={vdd} v(xcolumn.xctia.vclose_n)=0
