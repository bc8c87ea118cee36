# ----------------------------------------------------------------------------
# ctia.tcl   CTIA with its amplifier and switch under Cint
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Cint is one column of eight units whose met3 plate covers the block, so
# every device lies under it on li, met1 and met2. Rows carry met2 tracks,
# which reach met1 buses in the channels at both sides.

set width        34.0
set height       173.78
set centre       17.0
set unit_y0      10.79        ;# centre of the lowest Cint unit
set unit_pitch   21.5
set plate_x      {1.07 32.93}
set island_x     {22.2 24.8}
set island_y     172.98       ;# x on met3, 1.4 um above the top capm
set out_via_x    31.75        ;# via2 onto the plate, right of the capm
set vout_strap_x {32.43 32.91}

set inv1_x       14.0
set inv2_x       18.0
set switch_x     23.35
set driver_n_y   163.0
set driver_p_y   166.0
set rail_x       {12.5 25.0}
set vss_rail_y   161.39
set vdd_rail_y   167.9
set driver_well  {12.0 164.3 25.5 168.49}
set input_y      {156.56 150.08}
set fold_y       {142.75 137.15 131.55 125.95 120.35}
set pcas_y       {114.35 108.75}
set ncas_y       {102.89 99.41}
set sink_y       {95.93 92.45}
set tail_y       {88.97 85.49}
set fold_dummy_x {5.715 28.285}
set cascode_x    {11.365 13.86 17.0 20.14 22.635}   ;# dummy, three units, dummy

set input_ring   {0.46 146.57 33.54 160.07}
set pmos_ring    {0.46 105.68 33.54 145.82}
set pmos_well    [list 0.0 105.5 $width 146.0]
set nmos_ring    {0.46 83.48  33.54 104.9}

array set bus {
    vss       0.545    tail      1.3      mirror    1.86     nbias     1.86
    fold_a    2.42     sink_a    2.42     fold_b    2.98     sink_b    2.98
    sense     31.02    vcm       31.58    ncascode  31.58    pcascode  32.14
    pbias     32.7     vdd       33.455
}
array set taps {}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Gencell centred on (x, y). With gate contacts at both ends a MOS cell's
# box is symmetric about the device, as a MIM unit's plate is.
proc place {name type x y params} {
    draw::device $name $type 0 0 $params
    magic::select cell $name
    lassign [magic::box values] x1 y1 x2 y2
    set dx [expr {round(($x - ($x1 + $x2) / 2.0 / $::grid) / 0.005) * 0.005}]
    set dy [expr {round(($y - ($y1 + $y2) / 2.0 / $::grid) / 0.005) * 0.005}]
    if {$dx != 0} {
        magic::move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    }
    if {$dy != 0} {
        magic::move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    }
    magic::select clear
}

proc columns {x nf l} {
    set pitch [expr {$l + 0.29}]
    set left [expr {$x - ($nf * $pitch + 0.29) / 2.0 + 0.145}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$left + $k * $pitch}]
    }
    return $xs
}

proc gates {x nf l} {
    set xs {}
    foreach left [lrange [columns $x $nf $l] 0 end-1] {
        lappend xs [expr {$left + 0.145 + $l / 2.0}]
    }
    return $xs
}

# gate contact centre above the diffusion
proc pad {type w} {
    return [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
}

# via onto a met1 bus, which is drawn later across all its vias
proc tap {net y} {
    draw::via1 $::bus($net) $y
    lappend ::taps($net) $y
}

# met2 track through a via on each column, on to its bus or the plate
proc track {net y xs} {
    foreach x $xs {
        draw::via1 $x $y
    }
    if {$net eq "vout"} {
        set end $::out_via_x
        draw::via2 $end $y
    } else {
        set end $::bus($net)
        tap $net $y
    }
    set all [concat $xs $end]
    draw::fill metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.16}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.16}] [expr {$y + 0.13}]
}

# met2 gate line through the contacts of the fingers at xs
proc strip {net y xs} {
    foreach x $xs {
        draw::via1 $x $y h
    }
    tap $net $y
    set all [concat $xs $::bus($net)]
    draw::fill metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.16}] [expr {$y + 0.16}]
}

# met1 from a column at (x, y) to a riser at side, which runs to y_end
proc elbow {x y side y_end} {
    draw::fill metal1 [expr {min($x, $side) - 0.115}] [expr {$y - 0.115}] \
        [expr {max($x, $side) + 0.115}] [expr {$y + 0.115}]
    draw::fill metal1 [expr {$side - 0.115}] [expr {min($y, $y_end) - 0.115}] \
        [expr {$side + 0.115}] [expr {max($y, $y_end) + 0.115}]
}

# ============================================================================
# Amplifier
# ============================================================================

# tail, two rows of four fingers
proc tail {} {
    foreach y $::tail_y row {1 2} {
        place tail_$row nfet_01v8 $::centre $y {w 2 l 4 nf 4 guard 0 topc 1 botc 1}
        lassign [columns $::centre 4 4] c0 c1 c2 c3 c4
        track vss  [expr {$y - 0.4}] [list $c0 $c2 $c4]
        track tail [expr {$y + 0.4}] [list $c1 $c3]
        strip nbias [expr {$y + [pad n 2]}] [gates $::centre 4 4]
    }
}

# input pair, drain pairs in ABBA order and a dummy on the tail at each end
proc input_pair {} {
    foreach y $::input_y row {1 2} order {{a b b a a b b a} {b a a b b a a b}} {
        place input_$row nfet_01v8_lvt $::centre $y {w 5 l 1 nf 18 guard 0 topc 1 botc 1}
        set cols [columns $::centre 18 1]
        set fingers [gates $::centre 18 1]
        set nets {tail tail}
        array set gate {a {} b {}}
        set k 1
        foreach side $order {
            lappend nets fold_$side tail
            lappend gate($side) [lindex $fingers $k] [lindex $fingers [expr {$k + 1}]]
            incr k 2
        }
        lappend nets tail

        foreach net {tail fold_a fold_b} offset {-1.2 0 1.2} {
            set xs {}
            foreach x $cols n $nets {
                if {$n eq $net} { lappend xs $x }
            }
            track $net [expr {$y + $offset}] $xs
        }
        set top [expr {$y + [pad n 5]}]
        strip vcm   $top $gate(a)
        strip sense [expr {$y - [pad n 5]}] $gate(b)

        # dummy gates to their outer columns
        foreach c [list [lindex $cols 0] [lindex $cols end]] g [list [lindex $fingers 0] [lindex $fingers end]] {
            draw::fill metal1 [expr {min($c - 0.115, $g)}] [expr {$y + 2.3}] \
                [expr {max($c + 0.115, $g)}] [expr {$top + 0.115}]
        }
    }
}

# folding sources, ABBA by finger on shared vdd sources
proc folding_sources {} {
    set fingers [gates $::centre 4 4]
    lassign [columns $::centre 4 4] c0 c1 c2 c3 c4
    foreach y $::fold_y row {1 2 3 4 5} {
        lassign [expr {$row % 2 ? {a b} : {b a}}] outer inner
        place fold_$row pfet_01v8_lvt $::centre $y {w 4 l 4 nf 4 guard 0 topc 1 botc 1}
        track vdd          [expr {$y - 1.2}] [list $c1 $c3]
        track fold_$outer  [expr {$y + ($outer eq "a" ? 0 : 1.2)}] [list $c0 $c4]
        track fold_$inner  [expr {$y + ($inner eq "a" ? 0 : 1.2)}] [list $c2]
        strip pbias [expr {$y + [pad p 4]}] $fingers

        # dummies, gate and both sides on vdd
        set bottom [expr {$y - [pad p 4]}]
        foreach x $::fold_dummy_x side {left right} {
            place fold_${row}_dummy_$side pfet_01v8_lvt $x $y {w 4 l 4 nf 1 guard 0 topc 1 botc 1}
            draw::fill metal1 [expr {$x - 2.26}] [expr {$bottom - 0.115}] [expr {$x + 2.26}] [expr {$y - 1.8}]
        }
        strip vdd $bottom $::fold_dummy_x
    }
}

# Cascode units of two fingers share their drain. A and B have no net in
# common, so each unit is a gencell of its own, in ABA and BAB rows.
proc cascode_row {prefix type w y order nets tracks gate_net dummy_net} {
    lassign $nets source_a drain_a source_b drain_b
    array set sources [list a {} b {}]
    array set drains  [list a {} b {}]
    set fingers {}
    foreach x [lrange $::cascode_x 1 3] side $order k {1 2 3} {
        place ${prefix}_$k $type $x $y [list w $w l 1 nf 2 guard 0 topc 1 botc 1]
        lappend sources($side) [expr {$x - 1.29}] [expr {$x + 1.29}]
        lappend drains($side) $x
        lappend fingers [expr {$x - 0.645}] [expr {$x + 0.645}]
    }
    foreach net [list $source_a $source_b $drain_a $drain_b] \
            xs [list $sources(a) $sources(b) $drains(a) $drains(b)] offset $tracks {
        track $net [expr {$y + $offset}] $xs
    }
    strip $gate_net [expr {$y + [pad $type $w]}] $fingers

    # dummies, gate and both sides on the rail
    set bottom [expr {$y - [pad $type $w]}]
    set dummies [list [lindex $::cascode_x 0] [lindex $::cascode_x end]]
    foreach x $dummies side {left right} {
        place ${prefix}_dummy_$side $type $x $y [list w $w l 1 nf 1 guard 0 topc 1 botc 1]
        draw::fill metal1 [expr {$x - 0.76}] [expr {$bottom - 0.115}] [expr {$x + 0.76}] [expr {$y - $w / 2.0 + 0.2}]
    }
    strip $dummy_net $bottom $dummies
}

proc pmos_cascodes {} {
    foreach y $::pcas_y row {1 2} order {{a b a} {b a b}} {
        cascode_row pcas_$row pfet_01v8_lvt 4 $y $order {fold_a mirror fold_b vout} \
            {-1.5 -0.5 0.5 1.5} pcascode vdd
    }
}

proc nmos_cascodes {} {
    foreach y $::ncas_y row {1 2} order {{a b a} {b a b}} {
        cascode_row ncas_$row nfet_01v8 2 $y $order {sink_a mirror sink_b vout} \
            {-0.75 -0.25 0.25 0.75} ncascode vss
    }
}

# mirror sinks, drain pairs in ABA and BAB rows
proc mirror_sinks {} {
    set cols [columns $::centre 6 4]
    foreach y $::sink_y row {1 2} order {{a b a} {b a b}} {
        place sink_$row nfet_01v8 $::centre $y {w 2 l 4 nf 6 guard 0 topc 1 botc 1}
        array set drains {a {} b {}}
        foreach side $order k {1 3 5} {
            lappend drains($side) [lindex $cols $k]
        }
        track vss    [expr {$y - 0.6}] [lmap k {0 2 4 6} {lindex $cols $k}]
        track sink_a $y $drains(a)
        track sink_b [expr {$y + 0.6}] $drains(b)
        strip mirror [expr {$y + [pad n 2]}] [gates $::centre 6 4]
    }
}

# ============================================================================
# Integrating capacitor
# ============================================================================
# Units are joined into one met3 plate (vout) and one met4 top plate (x).
# No via2 may lie under a capm, so the amplifier reaches the plate right of
# the capm, and x leaves on met3 1.4 um above the top unit (capm.11).

proc integrating_capacitor {} {
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$::unit_y0 + $k * $::unit_pitch}]
        place cint[expr {$k + 1}] cap_mim_m3_1 $::centre $y {w 30 l 20.58}
    }
    lassign $::plate_x left right
    for {set k 0} {$k < 7} {incr k} {
        set y [expr {$::unit_y0 + ($k + 0.5) * $::unit_pitch}]
        draw::fill metal3 $left [expr {$y - 0.4}] $right [expr {$y + 0.4}]
        draw::fill metal4 [expr {$left + 0.93}] [expr {$y - 0.75}] [expr {$right - 2.43}] [expr {$y + 0.75}]
    }

    # x from the top plate to met3 and down to the switch
    lassign $::island_x left right
    set y [expr {$::island_y + 0.4}]
    draw::fill metal4 $left [expr {$::island_y - 1.78}] $right $::height
    draw::fill metal3 $left $::island_y $right $::height
    draw::via3 [expr {$right - 0.5}] $y
    draw::via2 [expr {$::switch_x - 0.75}] $y

    # vout up the top unit's bottom-plate strap
    lassign $::vout_strap_x left right
    draw::fill metal4 $left [expr {$::island_y - 1.38}] $right $::height
}

# ============================================================================
# Reset switch and drivers
# ============================================================================
# Each n and p pair stands in one column. Their columns are joined by met1
# risers to the side, clear of the gate contacts, whose unused pads are
# widened to the minimum met1 area.

proc pads {x yn yp} {
    foreach y [list [expr {$yn - [pad n 1]}] [expr {$yn + [pad n 1]}] \
                   [expr {$yp - [pad p 2]}] [expr {$yp + [pad p 2]}]] {
        draw::fill metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
    }
}

proc reset_switch {} {
    set x $::switch_x
    set yn $::driver_n_y
    set yp $::driver_p_y
    place switch_n nfet_01v8_lvt $x $yn {w 1 l 0.15 nf 1 guard 0 topc 1 botc 1}
    place switch_p pfet_01v8_lvt $x $yp {w 2 l 0.35 nf 1 guard 0 topc 1 botc 1}

    # x on the left columns, vout on the right
    pads $x $yn $yp
    foreach side {-1 1} {
        set riser [expr {$x + $side * 0.75}]
        elbow [expr {$x + $side * 0.22}] $yn $riser $yp
        elbow [expr {$x + $side * 0.32}] $yp $riser $yn
        draw::via1 $riser [expr {$yp - 0.5}]
    }
    draw::fill metal2 [expr {$x - 0.9}] [expr {$yp - 0.63}] [expr {$x - 0.6}] [expr {$::island_y + 0.585}]
    track vout [expr {$yp - 0.5}] [expr {$x + 0.75}]
}

proc switch_drivers {} {
    set yn $::driver_n_y
    set yp $::driver_p_y
    foreach x [list $::inv1_x $::inv2_x] k {1 2} {
        place driver${k}_n nfet_01v8 $x $yn {w 1 l 0.15 nf 1 guard 0 topc 1 botc 1}
        place driver${k}_p pfet_01v8 $x $yp {w 2 l 0.15 nf 1 guard 0 topc 1 botc 1}
        draw::fill poly [expr {$x - 0.165}] [expr {$yn + 0.9}] [expr {$x + 0.165}] [expr {$yp - 1.45}]
        pads $x $yn $yp
        elbow [expr {$x - 0.22}] $yn [expr {$x - 0.635}] [expr {$::vss_rail_y + 0.2}]
        elbow [expr {$x - 0.22}] $yp [expr {$x - 0.635}] [expr {$::vdd_rail_y + 0.2}]
        elbow [expr {$x + 0.22}] $yn [expr {$x + 0.635}] $yp
        elbow [expr {$x + 0.22}] $yp [expr {$x + 0.635}] $yn
    }

    # vss and vdd rails, vdd over met2 past the input buses
    lassign $::rail_x left right
    set y $::vss_rail_y
    draw::tap_strip psubdiff psubdiffcont $left $y $right [expr {$y + 0.41}]
    draw::fill metal1 $::bus(vss) $y $left [expr {$y + 0.41}]
    draw::fill nwell {*}$::driver_well
    set y $::vdd_rail_y
    draw::tap_strip nsubdiff nsubdiffcont $left $y $right [expr {$y + 0.41}]
    set y [expr {$y + 0.205}]
    draw::via1 [expr {$right - 0.25}] $y
    draw::fill metal2 [expr {$right - 0.41}] [expr {$y - 0.13}] $::bus(vdd) [expr {$y + 0.13}]
    tap vdd $y

    # reset down to the first gate, vclose_n to the second and to switch_p,
    # vclose to switch_n
    set up [expr {$yp + [pad p 2]}]
    draw::via1 $::inv1_x $up h
    draw::fill metal2 [expr {$::inv1_x - 0.15}] [expr {$up - 0.16}] [expr {$::inv1_x + 0.15}] $::height

    set y [expr {$yp - [pad p 2]}]
    draw::via1 [expr {$::inv1_x + 0.635}] $y
    draw::via1 $::inv2_x $y h
    draw::via1 $::switch_x $y h
    draw::fill metal2 [expr {$::inv1_x + 0.475}] [expr {$y - 0.16}] [expr {$::switch_x + 0.16}] [expr {$y + 0.16}]

    set y [expr {$yn + [pad n 1]}]
    draw::via1 [expr {$::inv2_x + 0.635}] $y
    draw::via1 $::switch_x $y h
    draw::fill metal2 [expr {$::inv2_x + 0.475}] [expr {$y - 0.16}] [expr {$::switch_x + 0.16}] [expr {$y + 0.16}]
}

# ============================================================================
# Wells, rings, buses and pins
# ============================================================================

# Rings lie under the supply buses, which contact them on one side. The
# PMOS rows are 16 um from the ring's sides, so n-tap bars between them keep
# every p-diffusion within 15 um of a tap (LU.3).
proc wells_and_rings {} {
    draw::fill nwell {*}$::pmos_well
    draw::ring nsubdiff nsubdiffcont {*}$::pmos_ring
    lassign $::pmos_ring x1 y1 x2 y2
    set rows [concat $::fold_y $::pcas_y]
    foreach upper [lrange $rows 0 end-1] lower [lrange $rows 1 end] {
        set y [expr {($upper + $lower) / 2.0}]
        draw::fill nsubdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        draw::fill locali   $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        draw::fill nsubdiffcont [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    }
    draw::ring psubdiff psubdiffcont {*}$::input_ring
    draw::ring psubdiff psubdiffcont {*}$::nmos_ring
    foreach ring [list $::input_ring $::nmos_ring $::pmos_ring] x [list 0.545 0.545 33.455] {
        lassign $ring x1 y1 x2 y2
        for {set y [expr {$y1 + 0.6}]} {$y < $y2 - 0.5} {set y [expr {$y + 0.6}]} {
            draw::mcon $x $y
        }
    }
}

proc buses_and_pins {} {
    set top [expr {$::height - 0.3}]
    foreach net {vss vdd vcm sense} {
        tap $net $top
        draw::pin $net metal2 [expr {$::bus($net) - 0.15}] [expr {$top - 0.2}] [expr {$::bus($net) + 0.15}] $::height
    }
    foreach net {vss vdd nbias pbias pcascode ncascode} {
        tap $net 0.3
        set name [expr {$net in {vss vdd} ? "" : "ctia_$net"}]
        if {$name eq ""} {
            draw::fill metal2 [expr {$::bus($net) - 0.15}] 0 [expr {$::bus($net) + 0.15}] 0.5
        } else {
            draw::pin $name metal2 [expr {$::bus($net) - 0.15}] 0 [expr {$::bus($net) + 0.15}] 0.5
        }
    }

    # buses, the supplies twice as wide
    set spans {}
    foreach net [array names ::taps] {
        set ys [lsort -real $::taps($net)]
        set low  [expr {[lindex $ys 0] - 0.16}]
        set high [expr {[lindex $ys end] + 0.16}]
        set half [expr {$net in {vss vdd} ? 0.3 : 0.15}]
        draw::fill metal1 [expr {$::bus($net) - $half}] $low [expr {$::bus($net) + $half}] $high
        lappend spans [list $net $::bus($net) $low $high]
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a na xa la ha
            lassign $b nb xb lb hb
            if {$na ne $nb && $xa == $xb && $la < $hb + 0.14 && $lb < $ha + 0.14} {
                error "ctia: buses $na and $nb meet at x = $xa"
            }
        }
    }

    lassign $::island_x left right
    draw::pin x metal3 $left $::island_y $right $::height
    lassign $::vout_strap_x left right
    draw::pin vout metal4 $left [expr {$::height - 0.5}] $right $::height
    draw::pin reset metal2 [expr {$::inv1_x - 0.15}] [expr {$::height - 0.5}] [expr {$::inv1_x + 0.15}] $::height

    # inner nets for probes
    draw::pin vclose      metal2 [expr {$::inv2_x + 1.0}] [expr {$::driver_n_y + 0.645}] \
        [expr {$::inv2_x + 1.4}] [expr {$::driver_n_y + 0.905}]
    draw::pin vclose_n    metal2 [expr {$::inv1_x + 1.0}] [expr {$::driver_p_y - 1.45}] \
        [expr {$::inv1_x + 1.4}] [expr {$::driver_p_y - 1.19}]
    draw::pin xota_tail   metal1 1.15 120.0 1.45 120.4
    draw::pin xota_mirror metal1 1.71 100.0 2.01 100.4
    draw::pin xota_fold_a metal1 2.27 130.0 2.57 130.4
    draw::pin xota_fold_b metal1 2.83 130.0 3.13 130.4
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

load ctia
magic::box 0um 0um 1um 1um
set grid [lindex [magic::box values] 2]

tail
input_pair
folding_sources
pmos_cascodes
nmos_cascodes
mirror_sinks
integrating_capacitor
reset_switch
switch_drivers
wells_and_rings
buses_and_pins
draw::finish ctia
quit -noprompt
