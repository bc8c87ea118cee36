# ----------------------------------------------------------------------------
# pins.tcl   trim register pin places on the column's edges
# ----------------------------------------------------------------------------
# Places are pin centres in um, on the met2 and met3 tracks, and
# layout/felsa_column.tcl joins and labels the pins at the same places. The
# serial chain runs along the row of columns, so trim_sdo sits level with
# trim_sdi and the two meet where columns abut.

lassign $::env(DIE_AREA) left bottom right top

# code lines up to the core
foreach {pin x} {
    code[2]   8.05
    code[3]  10.81
    code[1]  22.77
    code[0]  25.53
} {
    place_pin -pin_name $pin -layer met2 -location [list $x $top] -pin_size {0.28 0.80} \
        -force_to_die_boundary
}

# serial chain and controls on the sides
foreach {pin x y} [list \
    trim_rst_n $left    5.10 \
    trim_load  $left    9.86 \
    trim_clk   $left   14.62 \
    trim_sdi   $left   19.38 \
    trim_sdo   $right  19.38 \
] {
    place_pin -pin_name $pin -layer met3 -location [list $x $y] -pin_size {0.80 0.30} \
        -force_to_die_boundary
}
