# ----------------------------------------------------------------------------
# skim_core.tcl   Felsa skimming core in the 34 um column
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# From the bottom edge, which faces the CTIA: the trim switches, band 2, the
# cascode array, band 1, the mirror and trim array, the blind loop and the
# active loop. Both arrays share thirteen columns at a 2.55 um pitch, a
# dummy column at each side and eleven of units, whose gate contacts meet on
# met1 strips between the columns. Drains leave each column on met2 tracks
# for the met1 buses of the bands, and other nets cross the arrays on met2
# over the strips.
set width         34.0
set height        350.0
set column_x0     1.69         ;# centre of the left dummy column
set column_pitch  2.55
set ring_x        {0.13 33.56} ;# side rings, 0.29 wide

set band2_top     10.5         ;# met1 buses 0.5 um apart, downward
set cascode_y0    11.03        ;# bottom of the cascode columns' diffusion
set band1_top     46.5
set mirror_y0     47.6         ;# bottom of the mirror columns' diffusion
set end_l         7.0          ;# end dummies of the mirror columns
set blind_y       210.92       ;# bottom of each bias loop
set active_y      280.42

set band1_nets    {bottin bottout bott3 bott2 bott1 bott0}
set band2_nets    {mirror_in x leg3 leg2 leg1 leg0}

# met2 track offsets from a column's centre, in the mirror array and for the
# cascodes' sources (s) and drains (d)
array set slot {
    i -0.8   o 0.8   3 -0.4   2 -0.4   1 0.4   0 0.4   vss 0.0
}
array set cascode_slot {
    si -0.8   so 0.8   s3 -0.4   s2 -0.4   s1 0.4   s0 0.4
    di -0.4   do 0.4   d3 -0.8   d2 -0.8   d1 0.8   d0 0.8
}
array set unit_net {
    i bottin   o bottout   3 bott3   2 bott2   1 bott1   0 bott0
}
array set drain_net {
    i mirror_in   o x   3 leg3   2 leg2   1 leg1   0 leg0
}

# ----------------------------------------------------------------------------
# Mirror and trim plan
# ----------------------------------------------------------------------------
# Map columns 0 to 10, rows 18 (top) to 0. i and o are the input and output
# units of the blind mirror, 3 to 0 the trim legs, d a spare unit held on
# mirror_in. Slot (c, r) and slot (10 - c, 18 - r) carry the same net.
set mirror_plan {
    {i o i o i o i o i o i}
    {i o i o i o i o i o i}
    {i o i o i o i o i o i}
    {o i o i o i o i o i o}
    {o i o i o i o i o i o}
    {o i o i o 3 o i o i o}
    {i o i o i 3 i o i o i}
    {i o i o i 3 i o i o i}
    {i o i o 2 3 2 o i o i}
    {d i o i 1 0 1 i o i d}
    {i o i o 2 3 2 o i o i}
    {i o i o i 3 i o i o i}
    {i o i o i 3 i o i o i}
    {o i o i o 3 o i o i o}
    {o i o i o i o i o i o}
    {o i o i o i o i o i o}
    {i o i o i o i o i o i}
    {i o i o i o i o i o i}
    {i o i o i o i o i o i}
}

# Pieces of every column, bottom up, with a p-tap row between neighbours:
# fingers, each diffusion's net as vss or the map row of the unit that it
# drains, and the tap row that takes the piece's vss. A pair shares its
# drain, and single units sit at the ends of pieces. The end pieces are
# dummies on mirror_in.
set mirror_pieces {
    {1 end             {}}
    {3 {vss 0 vss 2}   below}
    {3 {vss 3 vss 5}   below}
    {3 {vss 6 vss 8}   below}
    {1 {vss 9}         below}
    {3 {10 vss 11 vss} above}
    {3 {13 vss 14 vss} above}
    {3 {16 vss 17 vss} above}
    {1 end             {}}
}

# ----------------------------------------------------------------------------
# Cascode plan
# ----------------------------------------------------------------------------
# Map columns 0 to 10, rows 24 (top) to 0, with the same symmetry. Each run
# of one net is a piece of its own, - is an empty slot between pieces, and
# t a p-tap that keeps the columns beside it within 15 um of a tap.
set cascode_plan {
    {o i i o t t t i o o i}
    {o i i o t t t i o o i}
    {o i i o t t t i o o i}
    {o i i o t t t i o o i}
    {o i i o t t t i o o i}
    {o i i o t t t i o o i}
    {o i i o t t t i o o i}
    {o i i o t 3 t i o o i}
    {o i i o t 3 t i o o i}
    {o i i o t 3 t i o o i}
    {o i i o t 3 2 i o o i}
    {- i i o 1 - 2 i - o i}
    {i - i - - 0 - - i - i}
    {i o - i 2 - 1 o i i -}
    {i o o i 2 3 t o i i o}
    {i o o i t 3 t o i i o}
    {i o o i t 3 t o i i o}
    {i o o i t 3 t o i i o}
    {i o o i t t t o i i o}
    {i o o i t t t o i i o}
    {i o o i t t t o i i o}
    {i o o i t t t o i i o}
    {i o o i t t t o i i o}
    {i o o i t t t o i i o}
    {i o o i t t t o i i o}
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc column_x {k} {
    return [expr {$::column_x0 + $k * $::column_pitch}]
}

proc band1_y {net} {
    return [expr {$::band1_top - 0.5 * [lsearch $::band1_nets $net]}]
}

proc band2_y {net} {
    return [expr {$::band2_top - 0.5 * [lsearch $::band2_nets $net]}]
}

# vertical met2 track of 0.26 um through the given heights
proc track {x ys} {
    set ys [lsort -real $ys]
    draw::fill metal2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] \
        [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
}

# turned column's contact joined to the gate strip at its side
proc bridge {x y side} {
    draw::fill metal1 [expr {$x + $side * 0.9}] [expr {$y - 0.115}] \
        [expr {$x + $side * 1.3}] [expr {$y + 0.115}]
}

# contacts on a met2 track, down or up to their bus in a band
proc drop {x ys bus} {
    foreach y $ys {
        draw::via1 $x $y h
    }
    track $x [concat $ys $bus]
    draw::via1 $x $bus h
}

# met2 down to a tap row on li
proc tap_via {x y} {
    draw::mcon $x $y
    draw::via1 $x $y h
}

# ============================================================================
# Mirror and trim array
# ============================================================================

proc mirror_array {} {
    set y $::mirror_y0
    set starts {}
    set taps {}
    foreach piece $::mirror_pieces {
        lassign $piece nf diffs
        set l [expr {$diffs eq "end" ? $::end_l : 7.0}]
        lappend starts $y
        set y [expr {$y + $nf * ($l + 0.29) + 0.29}]
        lappend taps [expr {$y + 0.415}]
        set y [expr {$y + 0.83}]
    }
    set top [expr {$y - 0.83}]
    set taps [lrange $taps 0 end-1]

    # rings, tap rows and gate strips
    lassign $::ring_x left right
    foreach y [list [expr {$::mirror_y0 - 0.56}] [expr {$top + 0.27}]] {
        draw::tap_strip psubdiff psubdiffcont $left $y [expr {$right + 0.29}] [expr {$y + 0.29}]
    }
    foreach y $taps {
        draw::tap_line psubdiff psubdiffcont [expr {$left + 0.29}] [expr {$y - 0.145}] \
            $right [expr {$y + 0.145}]
    }
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {[column_x $k] + 1.275}]
        draw::fill metal1 [expr {$x - 0.115}] [expr {$::mirror_y0 + 0.03}] \
            [expr {$x + 0.115}] [expr {$top - 0.03}]
    }

    for {set k 0} {$k <= 12} {incr k} {
        set x [column_x $k]
        set c [expr {$k - 1}]
        set side [expr {$k == 12 ? -1 : 1}]
        set params [list w 2 l 7 nf 1 guard 0 topc [expr {$k < 12}] botc [expr {$k > 0}]]
        array unset drains
        set index 0
        foreach piece $::mirror_pieces y $starts {
            lassign $piece nf diffs tap
            set l [expr {$diffs eq "end" ? $::end_l : 7.0}]
            dict set params nf $nf
            dict set params l $l
            draw::mos mirror_${k}_$index nfet_01v8 [expr {$x - 1.0}] $y $params 1
            set contacts {}
            for {set j 0} {$j <= $nf} {incr j} {
                lappend contacts [expr {$y + 0.145 + $j * ($l + 0.29)}]
            }
            incr index

            # dummy columns, end pieces and spare units lie wholly on mirror_in
            set units {}
            foreach net $diffs {
                if {[string is integer $net] && $c >= 0 && $c <= 10} {
                    lappend units [lindex $::mirror_plan [expr {18 - $net}] $c]
                }
            }
            if {$k == 0 || $k == 12 || $diffs eq "end" || "d" in $units} {
                foreach cy $contacts {
                    bridge $x $cy $side
                }
                continue
            }

            # vss to the piece's tap row, drains gathered by unit
            set vss {}
            foreach net $diffs cy $contacts {
                if {$net eq "vss"} {
                    draw::via1 $x $cy h
                    lappend vss $cy
                } else {
                    lappend drains([lindex $::mirror_plan [expr {18 - $net}] $c]) $cy
                }
            }
            set ty [lindex $taps [expr {$tap eq "above" ? $index - 1 : $index - 2}]]
            tap_via $x $ty
            track $x [concat $vss $ty]
        }

        # drains down to band 1
        foreach unit [array names drains] {
            drop [expr {$x + $::slot($unit)}] $drains($unit) [band1_y $::unit_net($unit)]
        }
    }
    return $top
}

# ============================================================================
# Cascode array
# ============================================================================
# A lower piece has its source at the bottom, an upper piece at the top.

proc cascode_array {} {
    set y0 $::cascode_y0
    set top [expr {$y0 + 25 * 1.29 + 0.29}]
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {[column_x $k] + 1.275}]
        draw::fill metal1 [expr {$x - 0.115}] [expr {$y0 + 0.03}] [expr {$x + 0.115}] [expr {$top - 0.03}]
    }

    # dummy columns on ota_bias
    foreach k {0 12} side {1 -1} {
        set x [column_x $k]
        draw::mos cascode_dummy_$k nfet_01v8 [expr {$x - 1.0}] $y0 \
            [list w 2 l 1 nf 25 guard 0 topc [expr {$k == 0}] botc [expr {$k == 12}]] 1
        for {set j 0} {$j <= 25} {incr j} {
            bridge $x [expr {$y0 + 0.145 + $j * 1.29}] $side
        }
    }

    for {set c 0} {$c <= 10} {incr c} {
        set k [expr {$c + 1}]
        set x [column_x $k]
        set rows {}
        for {set r 0} {$r < 25} {incr r} {
            lappend rows [lindex $::cascode_plan [expr {24 - $r}] $c]
        }

        # runs of one net
        set runs {}
        set start 0
        for {set r 1} {$r <= 25} {incr r} {
            if {$r == 25 || [lindex $rows $r] ne [lindex $rows $start]} {
                lappend runs [lindex $rows $start] $start [expr {$r - 1}]
                set start $r
            }
        }

        array unset up
        array unset down
        set index 0
        foreach {unit first end} $runs {
            set low  [expr {$y0 + $first * 1.29}]
            set high [expr {$y0 + ($end + 1) * 1.29 + 0.29}]
            if {$unit eq "-"} continue

            # tap, 0.27 um clear of the diffusion beside it
            if {$unit eq "t"} {
                set bottom [expr {$first == 0 ? $y0 : $low + 0.56}]
                set upper  [expr {$end == 24 ? $top : $high - 0.56}]
                draw::tap_line psubdiff psubdiffcont [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $upper
                set ty [expr {$first == 0 ? $bottom + 0.5 : $upper - 0.5}]
                tap_via $x $ty
                lappend ::cascode_taps $x $ty [expr {$first == 0 ? "down" : "up"}]
                continue
            }

            set nf [expr {$end - $first + 1}]
            draw::mos cascode_${k}_$index nfet_01v8 [expr {$x - 1.0}] $low \
                [list w 2 l 1 nf $nf guard 0 topc 1 botc 1] 1
            incr index
            set lower [expr {$first + $end < 24}]
            for {set j 0} {$j <= $nf} {incr j} {
                set cy [expr {$low + 0.145 + $j * 1.29}]
                if {$lower ? $j % 2 == 0 : ($nf - $j) % 2 == 0} {
                    lappend up($unit) $cy
                } else {
                    lappend down($unit) $cy
                }
            }
        }

        # sources up to band 1, drains down to band 2
        foreach unit [array names up] {
            drop [expr {$x + $::cascode_slot(s$unit)}] $up($unit) [band1_y $::unit_net($unit)]
        }
        foreach unit [array names down] {
            drop [expr {$x + $::cascode_slot(d$unit)}] $down($unit) [band2_y $::drain_net($unit)]
        }
    }
}

proc bands {} {
    foreach net [concat $::band1_nets $::band2_nets] {
        set y [expr {$net in $::band1_nets ? [band1_y $net] : [band2_y $net]}]
        draw::fill metal1 0.8 [expr {$y - 0.13}] 33.2 [expr {$y + 0.13}]
    }
}

# ============================================================================
# Trim switches and complements
# ============================================================================
# One 2 um slice a bit over its code pin: the complement's nfet, its pfet in
# a shared well under the vdd rail, and the on and dump switch. The switch
# stands higher in every other slice, so that neighbours' gate contacts keep
# the poly spacing. The code line climbs on the left, the complement on the
# right.

proc trim_slice {bit x high} {
    set inv_n {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
    set inv_p {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1}
    draw::mos trim_inv_n_$bit nfet_01v8 [expr {$x - 0.21}] 0.82 $inv_n 1
    draw::mos trim_inv_p_$bit pfet_01v8 [expr {$x - 0.42}] 2.08 $inv_p 1
    set switch_y [expr {$high ? 5.5 : 3.89}]
    draw::mos trim_switch_$bit nfet_01v8 [expr {$x - 0.5}] $switch_y \
        {w 1 l 0.5 nf 2 guard 0 topc 1 botc 1} 1

    # nfet source to the ring, pfet source and dump drain to the rail
    draw::fill metal1 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] 0.965
    draw::fill metal1 [expr {$x - 0.1}] 2.665 [expr {$x + 0.1}] [expr {$switch_y + 0.145}]

    # code
    set line [expr {$x - 0.775}]
    draw::fill metal2 [expr {$line - 0.13}] 0.34 [expr {$x + 0.2}] 0.6
    draw::via1 [expr {$x - 0.485}] 1.185
    draw::fill metal2 $line 1.055 [expr {$x - 0.485}] 1.315
    draw::via1 [expr {$x - 0.74}] 2.445
    draw::via1 $line [expr {$switch_y + 1.33}]
    draw::fill metal2 [expr {$line - 0.13}] 0.34 [expr {$line + 0.13}] [expr {$switch_y + 1.49}]

    # complement
    draw::fill metal1 $x 1.405 [expr {$x + 0.23}] 2.225
    draw::via1 [expr {$x + 0.3}] 2.225 h
    draw::fill metal2 [expr {$x + 0.17}] 2.095 [expr {$x + 0.905}] 2.355
    draw::via1 [expr {$x + 0.775}] [expr {$switch_y + 0.54}]
    draw::fill metal2 [expr {$x + 0.645}] 2.095 [expr {$x + 0.905}] [expr {$switch_y + 0.7}]

    # x and the leg up to band 2
    foreach dx {-0.25 0.25} cy [list [expr {$switch_y + 1.725}] [expr {$switch_y + 0.935}]] \
            net [list x leg$bit] {
        drop [expr {$x + $dx}] [list $cy] [band2_y $net]
    }
}

proc trim_switches {} {
    draw::fill nwell 3.2 1.9 11.6 3.55
    draw::tap_strip nsubdiff nsubdiffcont 3.4 3.08 11.4 3.37
    foreach bit {3 2 1 0} x {4.0 6.0 8.0 10.0} high {0 1 0 1} {
        trim_slice $bit $x $high
    }
}

# ============================================================================
# Bias loops
# ============================================================================
# Each loop is 67.42 um tall. The right column holds the load pair in its
# well and the pass device in its own well above it. The left column holds,
# from the bottom up, the boost's pfets with their sink mirror beside the
# well, the boost pair with the ota_bias units, and the input pair. Between
# the columns run met2 lanes for ota_bias, x and, in the blind loop,
# mirror_in. The gate net gathers on a met2 trunk, vbias comes down the left
# edge on met2 and sense on met1.

set lane_ota_bias 10.05
set lane_x        10.615
set lane_mirror   11.2
set trunk_x       9.5

proc bias_loop {prefix y0 drain} {
    draw::origin 0 $y0
    set trunk $::trunk_x

    # ------------------------------------------------------------------
    # Load pair
    # ------------------------------------------------------------------
    # Two turned columns of four fingers, each with a mirror and an output
    # pair, crossed. The mirror drains reach the gate strip between them.
    draw::fill nwell 11.33 0 33.87 44.27
    draw::ring nsubdiff nsubdiffcont 11.51 0.18 33.69 44.09
    draw::mos ${prefix}_load_a pfet_01v8_lvt 12.28 1.41 {w 10 l 10 nf 4 guard 0 topc 1 botc 0} 1
    draw::mos ${prefix}_load_b pfet_01v8_lvt 22.92 1.41 {w 10 l 10 nf 4 guard 0 topc 0 botc 1} 1
    foreach x {12.28 22.92} side {a b} topc {0 1} {
        foreach y {0.62 42.57} end {low high} {
            draw::mos ${prefix}_load_${side}_$end pfet_01v8_lvt $x $y \
                [list w 10 l 0.5 nf 1 guard 0 topc $topc botc [expr {!$topc}]] 1
        }
    }
    draw::fill metal1 22.485 1.44 22.715 44.7
    draw::fill metal1 22.2 11.73 22.6 11.96
    draw::fill metal1 22.6 32.31 23.0 32.54

    # dummies wholly on vdd with the ring
    foreach x1 {11.45 32.6} x2 {12.6 33.75} {
        draw::fill metal1 $x1 0.65 $x2 1.67
        draw::fill metal1 $x1 42.6 $x2 43.62
    }
    foreach y {1.16 43.11} {
        draw::mcon 11.595 $y
        draw::mcon 33.605 $y
    }

    # vdd from the plate
    foreach y {0.765 1.555 22.135 42.715 43.505} {
        draw::via1 32.3 $y h
    }
    foreach y {1.555 22.135 42.715} {
        draw::via1 21.9 $y h
        draw::fill metal2 21.77 [expr {$y - 0.13}] 32.43 [expr {$y + 0.13}]
    }
    draw::fill metal2 32.15 0.6 32.45 43.67
    foreach y {6.7 17.0 27.3 37.6} {
        draw::via2 32.3 $y
    }

    # outputs to the trunk, column b's across column a on met2
    draw::fill metal1 [expr {$trunk - 0.1}] 32.31 12.4 32.54
    draw::via1 $trunk 32.425 h
    draw::via1 23.3 11.845 h
    draw::fill metal2 11.69 11.715 23.46 11.975
    draw::via1 11.82 11.845 h
    draw::fill metal1 [expr {$trunk - 0.1}] 11.73 11.98 11.96
    draw::via1 $trunk 11.845 h

    # ------------------------------------------------------------------
    # Pass device
    # ------------------------------------------------------------------
    # Two rows of 25 fingers, gate strip between them. The drains share one
    # met2 plate, which leaves for its lane on the left.
    draw::fill nwell 12.59 45.54 33.87 67.42
    draw::ring nsubdiff nsubdiffcont 12.77 45.72 33.69 67.24
    draw::mos ${prefix}_pass_1 pfet_01v8_lvt 13.21 46.16 {w 10 l 0.5 nf 25 guard 0 topc 1 botc 0}
    draw::mos ${prefix}_pass_2 pfet_01v8_lvt 13.21 56.80 {w 10 l 0.5 nf 25 guard 0 topc 0 botc 1}
    draw::fill metal1 [expr {$trunk - 0.1}] 56.365 33.2 56.595
    draw::via1 $trunk 56.48 h
    for {set j 0} {$j <= 25} {incr j} {
        set x [expr {13.355 + 0.79 * $j}]
        foreach y [expr {$j % 2 ? {54.5 58.5} : {47.5 65.5}}] {
            draw::via1 $x $y
        }
    }
    draw::fill metal2 13.1 47.25 33.82 47.75
    draw::fill metal2 13.1 65.25 33.82 65.75
    draw::fill metal2 33.52 47.25 33.82 65.75
    draw::fill metal2 13.1 54.25 33.0 58.75
    set lane [expr {$drain eq "x" ? $::lane_x : $::lane_mirror}]
    draw::fill metal2 [expr {$lane - 0.15}] 56.0 13.2 57.0

    # end sources to the well ring
    foreach y {51.0 61.6} {
        draw::fill locali 12.77 $y 13.44 [expr {$y + 0.4}]
    }

    # ------------------------------------------------------------------
    # Boost pfets
    # ------------------------------------------------------------------
    # The left column holds limit below the loads, in 1 um fingers of L = 2
    # whose gates share a pref strip at the left. Its contacts from the
    # bottom are vdd, limit, vdd, then boost, vdd, boost, vdd, pref, vdd,
    # cut, vdd and cut, so refp sits between bload and cload. The drains
    # leave to the right on met1 for the met2 lines of cut, boost and
    # limit, which run down to a short column at the lower right. There the
    # contacts of floor, up and dnp are, from the bottom, floor, out, limit
    # and sink.
    set cut_x   3.65
    set boost_x 4.15
    set limit_x 5.15
    draw::fill nwell 1.0 1.0 6.95 29.62
    draw::ring nsubdiff nsubdiffcont 1.18 1.18 6.77 29.44
    draw::mos ${prefix}_limit pfet_01v8 2.0 4.6 {w 1 l 2 nf 2 guard 0 topc 0 botc 1} 1
    draw::mos ${prefix}_loads pfet_01v8 2.0 9.87 {w 1 l 2 nf 8 guard 0 topc 0 botc 1} 1
    draw::fill metal1 1.565 4.91 1.795 29.415
    draw::fill metal1 1.7 19.06 2.2 19.29

    # vdd to the ring, the ring to the plate
    foreach y {4.745 9.325 12.305 16.885 21.465 26.045} {
        draw::fill metal1 2.9 [expr {$y - 0.115}] 6.8 [expr {$y + 0.115}]
        draw::mcon 6.685 $y
    }
    draw::mcon 1.265 20.0
    draw::via1 1.265 20.0
    draw::fill metal2 1.135 19.84 1.395 20.76
    draw::via2 1.265 20.6
    draw::fill metal3 1.08 20.415 1.7 20.785

    # drains to their lines
    foreach y {10.015 14.595 23.755 28.335 7.035} x [list $boost_x $boost_x $cut_x $cut_x $limit_x] {
        draw::fill metal1 2.9 [expr {$y - 0.115}] $x [expr {$y + 0.115}]
        draw::via1 $x $y h
    }

    # floor, up and dnp
    draw::mos ${prefix}_floor pfet_01v8 4.9 1.7 {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0} 1
    draw::mos ${prefix}_up_down pfet_01v8 4.9 2.49 {w 1 l 0.5 nf 2 guard 0 topc 0 botc 1} 1
    foreach y {1.845 2.635 3.425 4.215} x {5.4 5.4 5.15 5.65} {
        draw::via1 $x $y h
    }

    # gates of up and dnp from their lines, floor's from the vss line
    foreach y {3.03 3.82} x [list $boost_x $cut_x] {
        draw::via1 $x $y h
        draw::fill metal1 $x [expr {$y - 0.115}] 4.6 [expr {$y + 0.115}]
    }
    draw::fill metal1 6.105 2.125 7.45 2.355

    # lines up to the boost pair
    draw::fill metal2 [expr {$cut_x - 0.13}] 3.66 [expr {$cut_x + 0.13}] 30.495
    draw::fill metal2 [expr {$boost_x - 0.13}] 2.87 [expr {$boost_x + 0.13}] 33.075
    draw::fill metal2 [expr {$limit_x - 0.13}] 3.265 [expr {$limit_x + 0.13}] 7.195

    # ------------------------------------------------------------------
    # Sink mirror
    # ------------------------------------------------------------------
    # dn below dnd between the well and the trunk, their gates on a strip
    # at the right and a p-tap under the vss line at the left. Contacts from
    # the bottom: floor, vss and sink.
    draw::mos ${prefix}_sink nfet_01v8 7.9 1.7 {w 1 l 1 nf 2 guard 0 topc 1 botc 0} 1
    draw::tap_strip psubdiff psubdiffcont 7.3 1.5 7.6 4.7
    draw::fill metal1 7.45 3.02 7.95 3.25
    draw::fill metal1 9.06 2.01 9.29 4.54
    draw::fill metal1 8.8 4.31 9.29 4.54

    # floor and sink across, out to the trunk
    draw::via1 8.4 1.845 h
    draw::fill metal2 5.27 1.715 8.53 1.975
    draw::via1 8.4 4.425 h
    draw::fill metal2 5.52 4.085 8.53 4.345
    draw::fill metal2 5.27 2.505 [expr {$trunk + 0.15}] 2.765

    # ------------------------------------------------------------------
    # Boost pair and ota_bias units
    # ------------------------------------------------------------------
    # Boost pair from the bottom: cut, bn (sense), btail, bp (vbias), boost.
    # Unit columns, left: pref, vss, btail, and right: tail, vss, btail.
    draw::ring psubdiff psubdiffcont 0.6 29.75 9.94 42.82
    draw::mos ${prefix}_boost_pair nfet_01v8 1.5 30.19 {w 4 l 1 nf 2 guard 0 topc 0 botc 1} 1
    draw::mos ${prefix}_units_a nfet_01v8 4.8 33.33 {w 2 l 4 nf 2 guard 0 topc 1 botc 0} 1
    draw::mos ${prefix}_units_b nfet_01v8 7.35 33.33 {w 2 l 4 nf 2 guard 0 topc 0 botc 1} 1
    draw::fill metal1 6.96 33.36 7.19 42.17

    # cut and boost from their lines
    draw::via1 $cut_x 30.335 h
    draw::via1 $boost_x 32.915 h

    # btail
    draw::via1 5.0 42.055 h
    draw::via1 7.6 42.055 h
    draw::fill metal2 4.87 41.925 7.73 42.185
    draw::fill metal2 4.87 31.47 5.13 42.185
    draw::via1 5.0 31.625 h

    # vss to the ring
    draw::via1 5.7 37.765 h
    draw::via1 7.6 37.765 h
    draw::fill metal2 5.57 37.635 7.73 37.895
    draw::fill metal1 9.35 37.65 10.0 37.88
    draw::mcon 9.855 37.765

    # tail up to the input pair
    draw::via1 8.6 33.475 h
    draw::via1 8.6 52.875 h
    draw::fill metal2 8.47 33.32 8.73 53.03

    # pref down to the pfets' gate strip
    draw::via1 6.4 33.475 h
    draw::fill metal2 6.27 29.14 6.53 33.63
    draw::via1 6.4 29.3
    draw::fill metal1 1.565 29.185 6.56 29.415

    # ota_bias across the right unit column to its lane
    draw::fill metal1 7.0 35.5 [expr {$::lane_ota_bias + 0.1}] 35.73
    draw::via1 $::lane_ota_bias 35.615 h

    # ------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------
    # From the bottom: mirror, inp (vbias), tail, inn (sense), out, between
    # dummies wholly on vss.
    draw::ring psubdiff psubdiffcont 0.6 42.65 9.94 63.1
    draw::mos ${prefix}_pair nfet_01v8 1.5 44.44 {w 8 l 8 nf 2 guard 0 topc 0 botc 1} 1
    foreach y {43.09 61.58} end {low high} {
        draw::mos ${prefix}_pair_$end nfet_01v8 1.5 $y {w 8 l 0.5 nf 1 guard 0 topc 0 botc 1} 1
        draw::fill metal1 1.11 [expr {$y + 0.03}] 1.8 [expr {$y + 1.05}]
        draw::mcon 0.685 [expr {$y + 0.54}]
        draw::fill metal1 0.54 [expr {$y + 0.42}] 1.2 [expr {$y + 0.66}]
    }
    draw::fill metal1 9.4 44.47 22.715 44.7
    draw::fill metal1 9.4 61.05 [expr {$trunk + 0.1}] 61.28
    draw::via1 $trunk 61.165 h

    # ------------------------------------------------------------------
    # Inputs and trunk
    # ------------------------------------------------------------------
    # vbias reaches the lower finger of each pair, sense the upper one.
    draw::fill metal2 1.075 32.11 1.375 67.0
    draw::via1 1.225 48.58
    draw::via1 1.225 32.27
    draw::fill metal1 0.085 30.8 0.315 67.0
    foreach y {57.02 30.98} {
        draw::fill metal1 0.085 [expr {$y - 0.2}] 1.34 [expr {$y + 0.2}]
    }
    draw::fill metal2 [expr {$trunk - 0.15}] 0.35 [expr {$trunk + 0.15}] 61.33
    draw::fill metal2 [expr {$drain eq "x" ? 8.85 : 0.115}] 0.35 [expr {$trunk + 0.15}] 0.65

    draw::origin 0 0
}

# ============================================================================
# Compensation capacitors
# ============================================================================
# Eight units in one column over the arrays and the blind loop, on one vdd
# plate. No via2 may lie under a capm, and met3 of other nets must keep
# 1.34 um from every capm (capm.11). So the blind group's top plates reach
# their loop on a met4 lane along the left edge, and the active group's
# through an island 1.34 um above the top capm.

set cap_x       17.57        ;# centre, capm from x = 1.84 to 31.84
set cap_top     263.12       ;# centre of the top unit
set cap_pitch   30.9

proc cap_y {k} {
    return [expr {$::cap_top - (7 - $k) * $::cap_pitch}]
}

proc capacitors {} {
    for {set k 0} {$k < 8} {incr k} {
        set y [cap_y $k]
        set group [expr {$k < 4 ? "xblind" : "xactive"}]
        draw::device ${group}_cc[expr {$k % 4 + 1}] cap_mim_m3_1 \
            [expr {$::cap_x - 15.93}] [expr {$y - 15.2}] {w 30 l 30}
        if {$k < 7} {
            draw::fill metal3 1.64 [expr {$y + 15.2}] 33.5 [expr {[cap_y [expr {$k + 1}]] - 15.2}]
        }
        if {$k < 4} {
            draw::fill metal4 0.1 [expr {$y - 1.0}] 2.3 [expr {$y + 1.0}]
        } elseif {$k < 7} {
            draw::fill metal4 2.5 [expr {$y + 14.8}] 31.0 [expr {[cap_y [expr {$k + 1}]] - 14.8}]
        }
    }

    # blind group
    set island [expr {$::blind_y + 0.5}]
    draw::fill metal4 0.1 [expr {[cap_y 0] - 1.0}] 0.7 [expr {$island + 0.8}]
    draw::fill metal3 0.1 [expr {$island - 0.4}] 0.49 [expr {$island + 0.8}]
    draw::via2 0.3 $island
    draw::via3 0.3 [expr {$island + 0.6}]

    # active group
    set top [expr {[cap_y 7] + 15.0}]
    set island [expr {$top + 1.62}]
    draw::fill metal4 7.5 [expr {$top - 0.5}] 9.3 [expr {$island + 0.19}]
    draw::fill metal3 7.5 [expr {$island - 0.28}] 9.3 [expr {$island + 0.28}]
    draw::via3 7.8 $island
    draw::via2 9.0 $island
    draw::fill metal2 8.85 $island 9.15 [expr {$::active_y + 0.65}]

    # plate down to the vdd pin, and up both margins to the active loop
    draw::fill metal3 17.0 0 20.0 [expr {[cap_y 0] - 15.0}]
    set plate_top [expr {[cap_y 7] + 15.2}]
    draw::fill metal3 32.1 [expr {$plate_top - 0.5}] 33.5 [expr {$::active_y + 38.0}]
    draw::fill metal3 1.08 [expr {$plate_top - 0.5}] 1.7 [expr {$::active_y + 20.8}]
}

# ============================================================================
# Rings, supplies and lanes
# ============================================================================

proc supplies_and_lanes {mirror_top} {
    lassign $::ring_x left right

    # guard ring round the arrays and the trim slices
    draw::tap_strip psubdiff psubdiffcont $left 0.13 [expr {$right + 0.29}] 0.42
    foreach x [list $left $right] {
        draw::tap_strip psubdiff psubdiffcont $x 0.42 [expr {$x + 0.29}] [expr {$mirror_top + 0.27}]
    }

    # vss pin to the ring, and the cascode taps
    draw::fill metal3 13.0 0 16.0 1.5
    draw::via2 14.5 1.2
    draw::via1 14.5 0.3 h
    draw::fill metal2 14.37 0.14 14.63 1.2
    draw::fill metal1 12.6 0.3 12.9 7.13
    draw::fill metal1 12.6 6.87 20.0 7.13
    foreach {x y direction} $::cascode_taps {
        set end [expr {$direction eq "down" ? 7.0 : $::mirror_y0 - 0.415}]
        draw::via1 $x $end h
        track $x [list $y $end]
    }

    # vss to the loops' p-tap rings, which would otherwise reach it only
    # through the substrate
    foreach y1 [list [expr {$mirror_top + 0.4}] [expr {$::blind_y + 62.95}]] \
            y2 [list $::blind_y $::active_y] {
        draw::fill metal1 7.3 $y1 7.6 [expr {$y2 + 29.92}]
        draw::mcon 7.45 [expr {$y2 + 29.835}]
    }
    draw::mcon 7.45 [expr {$::blind_y + 63.015}]

    # vdd pin to the complement rail
    draw::via2 18.5 3.22
    draw::fill metal2 11.05 3.09 18.5 3.35
    draw::via1 11.2 3.22 h

    # x
    draw::fill metal3 22.2 0 24.8 9.2
    draw::via2 23.5 9.0
    draw::fill metal2 23.37 9.0 23.63 [band2_y x]
    draw::via1 23.5 [band2_y x] h
    set x $::lane_x
    draw::via1 $x [band2_y x] h
    draw::fill metal2 [expr {$x - 0.15}] [band2_y x] [expr {$x + 0.15}] [expr {$::active_y + 57.0}]

    # ota_bias over the left dummy columns, into the cascode strips, then
    # across to its lane
    set jog [expr {$mirror_top + 0.72}]
    draw::fill metal2 1.85 0 2.15 [expr {$jog + 0.15}]
    draw::fill metal2 1.85 [expr {$::cascode_y0 + 4.53}] 2.965 [expr {$::cascode_y0 + 4.79}]
    draw::via1 2.965 [expr {$::cascode_y0 + 4.66}]
    set x $::lane_ota_bias
    draw::fill metal2 1.85 [expr {$jog - 0.15}] [expr {$x + 0.15}] [expr {$jog + 0.15}]
    draw::fill metal2 [expr {$x - 0.15}] [expr {$jog - 0.15}] [expr {$x + 0.15}] [expr {$::active_y + 35.77}]

    # mirror_in from band 2 and from the blind pass device to the strips
    set x [expr {[column_x 4] + 1.275}]
    draw::via1 $x [band2_y mirror_in] h
    draw::via1 $x [expr {$::mirror_y0 + 0.2}]
    track $x [list [band2_y mirror_in] [expr {$::mirror_y0 + 0.2}]]
    draw::via1 $x [expr {$mirror_top - 0.2}]
    draw::fill metal2 [expr {$x - 0.13}] [expr {$mirror_top - 0.36}] [expr {$x + 0.13}] [expr {$jog + 0.15}]
    set lane $::lane_mirror
    draw::fill metal2 [expr {$lane - 0.15}] [expr {$jog - 0.15}] [expr {$x + 0.13}] [expr {$jog + 0.15}]
    draw::fill metal2 [expr {$lane - 0.15}] [expr {$jog - 0.15}] [expr {$lane + 0.15}] [expr {$::blind_y + 57.0}]
}

# ============================================================================
# Pins
# ============================================================================
# Above the blind loop met3 is free of capacitors, so the loop inputs come
# down from the top pins on met3 lanes.

proc pins {} {
    set h $::height
    draw::pin ota_bias metal2 1.8 0 2.2 0.6
    foreach name {code3 code2 code1 code0} x {4.0 6.0 8.0 10.0} {
        draw::pin $name metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
    }
    draw::pin vss metal3 13.0 0 16.0 1.0
    draw::pin vdd metal3 17.0 0 20.0 1.0
    draw::pin x   metal3 22.2 0 24.8 1.0
    foreach name {bol_act sense_act vbias sense_blind bol_blind} x {4.0 6.0 17.0 28.0 30.0} {
        draw::pin $name metal2 [expr {$x - 0.2}] [expr {$h - 0.6}] [expr {$x + 0.2}] $h
    }

    # bol_act on met2 to the pass rows, sense_act on met1
    set y [expr {$::active_y + 66.7}]
    draw::fill metal2 3.8 [expr {$y - 0.13}] 4.2 $h
    draw::fill metal2 3.8 [expr {$y - 0.13}] 13.5 [expr {$y + 0.13}]
    draw::fill metal2 13.3 [expr {$::active_y + 65.5}] 13.6 [expr {$y + 0.13}]
    set y [expr {$::active_y + 67.25}]
    draw::fill metal1 0.085 [expr {$::active_y + 66.5}] 0.315 [expr {$y + 0.115}]
    draw::fill metal1 0.085 [expr {$y - 0.115}] 6.13 [expr {$y + 0.115}]
    draw::via1 6.0 $y
    draw::fill metal2 5.8 [expr {$y - 0.16}] 6.2 $h

    # vbias to the active line, then down to the blind one
    set upper [expr {$::active_y + 64.2}]
    set lower [expr {$::active_y - 0.7}]
    draw::via2 17.0 [expr {$h - 0.3}]
    draw::fill metal3 16.85 $upper 17.15 [expr {$h - 0.3}]
    draw::fill metal3 1.04 [expr {$upper - 0.15}] 17.15 [expr {$upper + 0.15}]
    draw::via2 1.225 $upper
    draw::fill metal3 2.85 $lower 3.15 $upper
    draw::via2 3.0 $lower
    draw::fill metal2 1.075 [expr {$lower - 0.13}] 3.0 [expr {$lower + 0.13}]
    draw::fill metal2 1.075 [expr {$::blind_y + 66.5}] 1.375 $lower

    # sense_blind
    set upper [expr {$::active_y + 63.2}]
    set lower [expr {$::active_y - 0.1}]
    draw::via2 28.0 [expr {$h - 0.3}]
    draw::fill metal3 27.85 $upper 28.15 [expr {$h - 0.3}]
    draw::fill metal3 3.85 [expr {$upper - 0.15}] 28.15 [expr {$upper + 0.15}]
    draw::fill metal3 3.85 $lower 4.15 $upper
    draw::via2 4.0 $lower
    draw::fill metal2 0.2 [expr {$lower - 0.13}] 4.0 [expr {$lower + 0.13}]
    draw::via1 0.3 $lower
    draw::fill metal1 0.085 [expr {$::blind_y + 66.5}] 0.315 $lower

    # bol_blind
    set lower [expr {$::active_y - 0.7}]
    draw::via2 30.0 [expr {$h - 0.3}]
    draw::fill metal3 29.85 $lower 30.15 [expr {$h - 0.3}]
    draw::via2 30.0 $lower
    draw::fill metal2 29.85 [expr {$::blind_y + 65.5}] 30.15 $lower

    # inner nets for probes
    foreach prefix {xblind xactive} y0 [list $::blind_y $::active_y] {
        draw::text ${prefix}_gate metal2 9.35 [expr {$y0 + 5.0}] 9.65 [expr {$y0 + 5.4}]
        draw::text ${prefix}_xota_tail metal2 8.47 [expr {$y0 + 45.0}] 8.73 [expr {$y0 + 45.4}]
        draw::text ${prefix}_xota_mirror metal1 15.0 [expr {$y0 + 44.47}] 15.4 [expr {$y0 + 44.7}]
    }
    draw::text mirror_in metal2 11.05 [expr {$::blind_y + 20.0}] 11.35 [expr {$::blind_y + 20.4}]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

load skim_core
set cascode_taps {}
set mirror_top [mirror_array]
cascode_array
bands
trim_switches
bias_loop xblind $blind_y mirror_in
bias_loop xactive $active_y x
capacitors
supplies_and_lanes $mirror_top
pins
draw::outline $width $height
draw::finish skim_core
quit -noprompt
