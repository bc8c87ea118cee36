# ----------------------------------------------------------------------------
# bias_gen.tcl   Felsa bias generator, drawn from the kit's generators
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The NMOS row and its cascode replica share a p-tap ring at the bottom left,
# the PMOS replica has a well of its own at the bottom right, and the PMOS row
# takes the top well.
set width        32.53
set height       14.84

set nmos_x        0.59   ;# first nfet unit
set nmos_y        0.72
set nmos_pitch    2.78
set nring_left    0.13   ;# p-tap implant kept inside the outline
set nring_bottom  0.13
set nring_right  20.43
set nring_top     8.59

set ncas_x        5.41   ;# XMnkb, with XMnkc to its right
set ncas_y        5.43

set pcas_x       21.15   ;# XMpkc, with XMpkb to its right
set pcas_y        0.86
set cwell_x      20.56
set cwell_y       0.40
set cwell_top     6.425

set pmos_x        0.46   ;# first pfet unit
set pmos_y        9.31
set pmos_pitch    4.83
set pwell_y       8.72
set pwell_right  30.18

set ota_low_x     4.50   ;# met2 lines
set ota_x         6.00
set pbias_x       7.00
set ibias_x      10.00
set pcas_line_x  12.50
set nbias_x      15.80
set ncas_line_x  21.00
set pcas_tap_x   25.06

set ota_jog_y     7.00
set pcas_jog_y    5.49
set ibias_bus_y   3.01
set pbias_bus_y  11.78

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Vertical met2 line of 0.3 um
proc line {x y1 y2} {
    draw::fill metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# ----------------------------------------------------------------------------
# Reference, copies and NMOS unit diodes
# ----------------------------------------------------------------------------
# One row of seven W=2 L=4 units, turned so that every source lies below
# its gate and every drain above. Each unit's strips and gate contact, from
# its lower-left corner: x 0.13 to 2.13 with y 0.03 to 0.26 and 4.32 to 4.55,
# gate at x 2.29 to 2.52.
proc nmos_row {} {
    set names {nmos_dummy_left XMota XMsp XMref XMsc XMnb nmos_dummy_right}
    set y0 $::nmos_y
    for {set i 0} {$i < 7} {incr i} {
        set name [lindex $names $i]
        set x [expr {$::nmos_x + $i * $::nmos_pitch}]
        draw::device $name nfet_01v8 $x $y0 {w 2 l 4 nf 1 guard 0 topc 1 botc 0} 1

        # source to the ring, dummies wholly on vss, diodes
        draw::fill metal1 [expr {$x + 0.13}] [expr {$::nring_bottom + 0.20}] [expr {$x + 2.13}] [expr {$y0 + 0.26}]
        switch $name {
            nmos_dummy_left - nmos_dummy_right {
                draw::fill metal1 [expr {$x + 2.00}] [expr {$y0 + 0.03}] [expr {$x + 2.52}] [expr {$y0 + 4.55}]
            }
            XMota - XMref - XMnb {
                draw::fill metal1 [expr {$x + 2.00}] [expr {$y0 + 4.11}] [expr {$x + 2.52}] [expr {$y0 + 4.55}]
            }
        }
    }

    # ibias gates of sp, ref and sc
    set left  [expr {$::nmos_x + 2 * $::nmos_pitch + 2.29}]
    set right [expr {$::nmos_x + 4 * $::nmos_pitch + 2.52}]
    draw::fill metal1 $left [expr {$::ibias_bus_y - 0.115}] $right [expr {$::ibias_bus_y + 0.115}]

    # drains onto their lines
    set y [expr {$y0 + 4.435}]
    foreach x [list $::ota_low_x $::pbias_x $::pcas_line_x $::nbias_x] {
        draw::via1 $x $y h
    }
}

# ----------------------------------------------------------------------------
# PMOS unit and copies
# ----------------------------------------------------------------------------
# One row of six W=4 L=4 units, turned alike, with every source above its
# gate on vdd and every drain below. Strips x 0.31 to 4.31 with y 0.19 to
# 0.42 and 4.52 to 4.75, gate at x 4.515 to 4.745.
proc pmos_row {} {
    set names {pmos_dummy_left XMso XMpb XMsn XMsk pmos_dummy_right}
    set y0 $::pmos_y
    for {set j 0} {$j < 6} {incr j} {
        set name [lindex $names $j]
        set x [expr {$::pmos_x + $j * $::pmos_pitch}]
        draw::device $name pfet_01v8_lvt $x $y0 {w 4 l 4 nf 1 guard 0 topc 1 botc 0} 1

        # source to the ring, dummies wholly on vdd, XMpb's diode
        draw::fill metal1 [expr {$x + 0.31}] [expr {$y0 + 4.52}] [expr {$x + 4.31}] [expr {$y0 + 5.11}]
        switch $name {
            pmos_dummy_left - pmos_dummy_right {
                draw::fill metal1 [expr {$x + 4.00}] [expr {$y0 + 0.19}] [expr {$x + 4.745}] [expr {$y0 + 4.75}]
            }
            XMpb {
                draw::fill metal1 [expr {$x + 4.00}] [expr {$y0 + 0.19}] [expr {$x + 4.745}] [expr {$y0 + 0.71}]
            }
        }
    }

    # ctia_pbias gates of all four
    set right [expr {$::pmos_x + 4 * $::pmos_pitch + 4.745}]
    draw::fill metal1 [expr {$::pbias_x - 0.2}] [expr {$::pbias_bus_y - 0.115}] \
        $right [expr {$::pbias_bus_y + 0.115}]
    draw::via1 $::pbias_x $::pbias_bus_y h

    # drains onto their lines
    set y [expr {$y0 + 0.305}]
    foreach x [list $::ota_x $::nbias_x $::ncas_line_x] {
        draw::via1 $x $y h
    }
}

# ----------------------------------------------------------------------------
# Cascode replicas
# ----------------------------------------------------------------------------

# XMnkb then XMnkc, gate contacts below, so the long device's source can rise
# to the ring
proc ncascode {} {
    set x $::ncas_x
    set y $::ncas_y
    set xc [expr {$x + 12.85}]
    draw::device XMnkb nfet_01v8 $x  $y {w 2 l 12 nf 1 guard 0 topc 0 botc 1}
    draw::device XMnkc nfet_01v8 $xc $y {w 2 l 1 nf 1 guard 0 topc 0 botc 1}

    # gates joined, cascode diode
    draw::fill metal1 [expr {$x + 12.20}] [expr {$y + 0.05}] [expr {$xc + 0.40}] [expr {$y + 0.28}]
    draw::fill metal1 [expr {$xc + 1.10}] [expr {$y + 0.05}] [expr {$xc + 1.55}] [expr {$y + 0.60}]

    # ncas_mid
    draw::fill metal1 [expr {$x + 12.32}] [expr {$y + 1.10}] [expr {$xc + 0.26}] [expr {$y + 1.50}]
    draw::pin ncas_mid metal1 [expr {$x + 12.60}] [expr {$y + 1.10}] [expr {$xc + 0.00}] [expr {$y + 1.50}]

    # source up to the ring
    draw::fill metal1 [expr {$x + 0.03}] [expr {$y + 2.20}] [expr {$x + 0.26}] [expr {$::nring_top - 0.10}]

    # gate out to the ctia_ncascode line
    set yg [expr {$y + 0.165}]
    draw::via1 [expr {$xc + 1.27}] $yg h
    draw::fill metal2 [expr {$xc + 1.11}] [expr {$yg - 0.13}] [expr {$::ncas_line_x + 0.15}] [expr {$yg + 0.13}]
}

# XMpkc then XMpkb in their own well, gate contacts above
proc pcascode {} {
    set x $::pcas_x
    set y $::pcas_y
    set xb [expr {$x + 1.85}]
    draw::device XMpkc pfet_01v8_lvt $x  $y {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
    draw::device XMpkb pfet_01v8_lvt $xb $y {w 4 l 8 nf 1 guard 0 topc 1 botc 0}

    # cascode diode, gates joined
    draw::fill metal1 [expr {$x + 0.19}] [expr {$y + 4.10}] [expr {$x + 0.60}] [expr {$y + 4.745}]
    draw::fill metal1 [expr {$x + 1.40}] [expr {$y + 4.515}] [expr {$xb + 0.60}] [expr {$y + 4.745}]

    # pcas_mid
    draw::fill metal1 [expr {$x + 1.52}] [expr {$y + 1.60}] [expr {$xb + 0.42}] [expr {$y + 2.60}]
    draw::pin pcas_mid metal1 [expr {$x + 1.75}] [expr {$y + 1.60}] [expr {$xb + 0.19}] [expr {$y + 2.60}]

    # source to the ring
    draw::fill metal1 [expr {$xb + 8.52}] [expr {$y + 1.60}] [expr {$xb + 9.10}] [expr {$y + 2.60}]

    # gate up to the jog from the ctia_pcascode line
    draw::via1 $::pcas_tap_x $::pcas_jog_y h
    draw::via2 $::pcas_tap_x $::pcas_jog_y
}

# ----------------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------------

proc rings {} {
    draw::tap_ring psubdiff psubdiffcont $::nring_left $::nring_bottom $::nring_right $::nring_top

    draw::fill nwell $::cwell_x $::cwell_y $::width $::cwell_top
    draw::tap_ring nsubdiff nsubdiffcont [expr {$::cwell_x + 0.18}] [expr {$::cwell_y + 0.18}] \
        [expr {$::width - 0.18}] [expr {$::cwell_top - 0.18}]

    draw::fill nwell 0 $::pwell_y $::pwell_right $::height
    draw::tap_ring nsubdiff nsubdiffcont 0.18 [expr {$::pwell_y + 0.18}] \
        [expr {$::pwell_right - 0.18}] [expr {$::height - 0.18}]

    # the replica well's vdd up the right side to the rail
    draw::fill metal1 [expr {$::width - 0.47}] [expr {$::cwell_top - 0.47}] \
        [expr {$::width - 0.18}] [expr {$::height - 0.18}]
}

# ----------------------------------------------------------------------------
# Bias lines, rails and ports
# ----------------------------------------------------------------------------

proc lines {} {
    set drain_n [expr {$::nmos_y + 4.435}]
    set top $::height

    # XMota lies under the PMOS dummy, so ota_bias steps right on met3 to XMso
    line $::ota_low_x $drain_n $::ota_jog_y
    draw::via2 $::ota_low_x $::ota_jog_y
    draw::via2 $::ota_x $::ota_jog_y
    draw::fill metal3 $::ota_low_x [expr {$::ota_jog_y - 0.15}] $::ota_x [expr {$::ota_jog_y + 0.15}]
    line $::ota_x $::ota_jog_y $top

    line $::pbias_x $drain_n $top
    line $::nbias_x $drain_n $top
    line $::ncas_line_x [expr {$::ncas_y + 0.035}] $top

    # ctia_pcascode over to its replica on met3
    line $::pcas_line_x $drain_n $top
    draw::via2 $::pcas_line_x $::pcas_jog_y
    draw::fill metal3 $::pcas_line_x [expr {$::pcas_jog_y - 0.15}] $::pcas_tap_x [expr {$::pcas_jog_y + 0.15}]

    # ibias down from the gate line to the bottom edge
    draw::via1 $::ibias_x $::ibias_bus_y h
    line $::ibias_x 0 $::ibias_bus_y

    # ports, with vdd and vss as rails across the whole width
    set edge [expr {$top - 0.5}]
    draw::pin ota_bias      metal2 [expr {$::ota_x - 0.15}]       $edge [expr {$::ota_x + 0.15}]       $top
    draw::pin ctia_pbias    metal2 [expr {$::pbias_x - 0.15}]     $edge [expr {$::pbias_x + 0.15}]     $top
    draw::pin ctia_pcascode metal2 [expr {$::pcas_line_x - 0.15}] $edge [expr {$::pcas_line_x + 0.15}] $top
    draw::pin ctia_nbias    metal2 [expr {$::nbias_x - 0.15}]     $edge [expr {$::nbias_x + 0.15}]     $top
    draw::pin ctia_ncascode metal2 [expr {$::ncas_line_x - 0.15}] $edge [expr {$::ncas_line_x + 0.15}] $top
    draw::pin ibias         metal2 [expr {$::ibias_x - 0.15}]     0     [expr {$::ibias_x + 0.15}]     0.5
    draw::pin vss           metal1 0 0 $::width 0.42
    draw::pin vdd           metal1 0 [expr {$top - 0.47}] $::width [expr {$top - 0.18}]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

load bias_gen
nmos_row
pmos_row
ncascode
pcascode
rings
lines
draw::finish bias_gen
quit -noprompt
