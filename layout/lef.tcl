# ----------------------------------------------------------------------------
# lef.tcl   LEF abstract of one drawn block, read from its GDS
# ----------------------------------------------------------------------------
set cell  $env(CELL)
set ports $env(PORTS)

gds readonly true
gds read ../../layout/$cell.gds
load $cell
select top cell

# Only the schematic's ports become pins. Labels of inner nets, kept for
# probes, stay plain labels.
set index 1
foreach name $ports {
    if {[catch {findlabel $name}]} {
        error "lef: no label $name in $cell"
    }
    port make $index
    incr index
}

# The rest of the block's metal is one obstruction on each layer, so an
# integrator routes over nothing inside.
lef write $cell.lef -hide
quit -noprompt
