# ----------------------------------------------------------------------------
# skim_core.tcl   Felsa skimming core, drawn from the kit's generators
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Mirror and trim array
# ============================================================================
namespace eval mirror_dac {
    variable x0 0
    variable y0 0
    variable htracks
    variable vtracks
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

namespace eval mirror_dac {
    variable ring        0.29   ;# p-tap ring width
    variable clear       0.30   ;# ring to device diffusion
    variable finger      7.29   ;# mirror finger pitch, L = 7 plus contact
    variable cas_finger  1.29   ;# cascode finger pitch, L = 1 plus contact
    variable row_pitch   2.55   ;# rows share their gate contact strips
    variable dummy_step  2.85   ;# interior row to dummy row, poly kept apart
    variable tap_gap     0.27   ;# n-diffusion to p-tap column
    variable rows        23
    variable bus_pitch   0.60

    # track offsets from a row centre
    variable slot
    array set slot {
        bottin  -0.8   bott3 -0.4   bott2 -0.4
        vss      0.0
        bottout  0.8   bott1  0.4   bott0  0.4
    }
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc mirror_dac::grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc mirror_dac::rect {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    box [grid [expr {$x0 + min($x1, $x2)}]] [grid [expr {$y0 + min($y1, $y2)}]] \
        [grid [expr {$x0 + max($x1, $x2)}]] [grid [expr {$y0 + max($y1, $y2)}]]
    paint $layer
}

# Via from met1 to met2 centred at (x, y). Each pad is stretched along its
# wire (h or v) for the directional enclosure.
proc mirror_dac::via {x y {m1 v} {m2 h}} {
    if {$m1 eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    if {$m2 eq "h"} {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via onto a horizontal met2 track, drawn later across all its vias
proc mirror_dac::tap_h {x y net {m1 v}} {
    variable htracks
    via $x $y $m1 h
    lappend htracks([format %.3f $y],$net) $x
}

# Via onto a vertical met1 bus
proc mirror_dac::tap_v {x y net {m2 h}} {
    variable vtracks
    via $x $y h $m2
    lappend vtracks([format %.3f $x],$net) $y
}

proc mirror_dac::draw_tracks {} {
    variable htracks
    variable vtracks
    set spans {}
    foreach key [array names htracks] {
        lassign [split $key ,] y net
        set xs [lsort -real $htracks($key)]
        set left  [expr {[lindex $xs 0] - 0.16}]
        set right [expr {[lindex $xs end] + 0.16}]
        rect metal2 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
        lappend spans [list $y $left $right $net]
    }
    foreach key [array names vtracks] {
        lassign [split $key ,] x net
        set ys [lsort -real $vtracks($key)]
        rect metal1 [expr {$x - 0.16}] [expr {[lindex $ys 0] - 0.16}] \
            [expr {$x + 0.16}] [expr {[lindex $ys end] + 0.16}]
    }

    # tracks of different nets within a pitch must not overlap
    set faults {}
    foreach a $spans {
        foreach b $spans {
            lassign $a ya la ra na
            lassign $b yb lb rb nb
            set na [lindex [split $na /] 0]
            set nb [lindex [split $nb /] 0]
            if {$na eq $nb || abs($ya - $yb) >= 0.395} continue
            if {$la < $rb + 0.14 && $lb < $ra + 0.14} {
                lappend faults "$na and $nb near y = $ya"
            }
        }
    }
    if {[llength $faults] > 0} {
        error "mirror_dac: met2 tracks meet: $faults"
    }
}

# nfet gencell with its diffusion's lower-left corner at (x, y). The
# generator puts the cell's corner at the box, 0.44 um below the diffusion
# under a gate contact strip and 0.13 um under a bare poly end.
proc mirror_dac::nfet {name x y nf w l {topc 1} {botc 1}} {
    variable x0
    variable y0
    set below [expr {$botc ? 0.44 : 0.13}]
    box [grid [expr {$x0 + $x}]] [grid [expr {$y0 + $y - $below}]] \
        [grid [expr {$x0 + $x}]] [grid [expr {$y0 + $y - $below}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf \
        guard 0 topc $topc botc $botc
}

# pfet gencell likewise, whose corner is that of its own n-well
proc mirror_dac::pfet {name x y nf w l {topc 1} {botc 0}} {
    variable x0
    variable y0
    box [grid [expr {$x0 + $x - 0.18}]] [grid [expr {$y0 + $y - 0.31}]] \
        [grid [expr {$x0 + $x - 0.18}]] [grid [expr {$y0 + $y - 0.31}]]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $nf \
        guard 0 topc $topc botc $botc
}

# Tap strip with contacts, li and met1 along its length
proc mirror_dac::tap_strip {x1 y1 x2 y2 {diff psubdiff} {cont psubdiffcont} {metal 1}} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        if {$metal} {
            rect mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        }
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        if {$metal} {
            rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        }
    }
    if {$metal} {
        rect metal1 $x1 $y1 $x2 $y2
    }
}

proc mirror_dac::pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    variable x0
    variable y0
    box [grid [expr {$x0 + $x1}]] [grid [expr {$y0 + $y1}]] \
        [grid [expr {$x0 + $x2}]] [grid [expr {$y0 + $y2}]]
    label $name c metal2
}

# ----------------------------------------------------------------------------
# Common-centroid plan
# ----------------------------------------------------------------------------
# Every row holds a dummy, two unit pairs, one centre unit, two unit pairs
# and a dummy. A pair shares its drain, so the plan is made of pairs, and
# the centre column of single units takes the odd legs. Slot (row, pair)
# and slot (22 - row, 3 - pair) always carry the same net.

proc mirror_dac::pair_net {row pair} {
    if {$row > 11 || ($row == 11 && $pair >= 2)} {
        set row  [expr {22 - $row}]
        set pair [expr {3 - $pair}]
    }
    if {$row == 10 && $pair in {1 2}} { return bott3 }
    if {$row == 11 && $pair == 1}     { return bott2 }
    if {$row == 11 && $pair == 0}     { return bottin }
    # one extra pair orbit for the input, 23 against 20
    if {$row == 0  && $pair == 1}     { return bottin }
    return [expr {($row + $pair) % 2 ? "bottout" : "bottin"}]
}

proc mirror_dac::single_net {row} {
    if {$row > 11} { set row [expr {22 - $row}] }
    if {$row == 11}        { return bott0 }
    if {$row == 10}        { return bott1 }
    if {$row in {1 3 5 7}} { return bottin }
    return bottout
}

# ----------------------------------------------------------------------------
# Mirror, cascodes, switches and complements
# ----------------------------------------------------------------------------

proc mirror_dac {x0 y0} {
    namespace eval mirror_dac {
        array unset htracks
        array unset vtracks
        array set htracks {}
        array set vtracks {}
    }
    set mirror_dac::x0 $x0
    set mirror_dac::y0 $y0
    namespace upvar mirror_dac ring ring clear clear finger finger \
        cas_finger cas_finger row_pitch row_pitch dummy_step dummy_step \
        tap_gap tap_gap rows rows bus_pitch bus_pitch slot slot

    # Array frame
    # Each row is cut in five by p-tap columns, because no n-diffusion may
    # lie more than 15 um from a substrate tap and a row is 86 um long.
    set xa [expr {$ring + $clear}]
    set pieces {3 2 1 2 3}
    set columns {}
    set starts {}
    set x $xa
    foreach nf $pieces {
        lappend starts $x
        for {set i 0} {$i <= $nf} {incr i} { lappend columns [expr {$x + 0.145 + $i * $finger}] }
        set x [expr {$x + $nf * 7.0 + ($nf + 1) * 0.29 + $tap_gap + $ring + $tap_gap}]
    }
    set xe [expr {$x - $tap_gap - $ring - $tap_gap}]
    set aw [expr {$xe + $clear + $ring}]
    set yd0 [expr {$ring + $clear + 0.44 + 1.0}]
    set yr0 [expr {$yd0 + $dummy_step}]
    set ytop [expr {$yr0 + ($rows - 1) * $row_pitch}]
    set yd1 [expr {$ytop + $dummy_step}]
    set ah [expr {$yd1 + 1.0 + 0.44 + $clear + $ring}]

    # Side block frame
    set bus [dict create]
    set k 0
    foreach net {bottin bottout mirror_in x bott3 bott2 bott1 bott0} {
        dict set bus $net [expr {$aw + $clear + 0.16 + $k * $bus_pitch}]
        incr k
    }
    set xc [expr {[dict get $bus bott0] + 0.16 + 0.3}]
    set wt [expr {$xc + 10 * $cas_finger + 0.29 + $clear + $ring}]

    # ------------------------------------------------------------------
    # Guard ring
    # ------------------------------------------------------------------
    # One ring goes round the whole drawing, and a bar down the array's
    # right side closes the array on its own.

    mirror_dac::tap_strip 0 0 $wt $ring
    mirror_dac::tap_strip 0 [expr {$ah - $ring}] $wt $ah
    foreach x [list 0 [expr {$aw - $ring}] [expr {$wt - $ring}]] {
        mirror_dac::tap_strip $x $ring [expr {$x + $ring}] [expr {$ah - $ring}]
    }
    foreach x [lrange $starts 1 end] {
        set x [expr {$x - $tap_gap - $ring}]
        mirror_dac::tap_strip $x $ring [expr {$x + $ring}] [expr {$ah - $ring}] psubdiff psubdiffcont 0
    }

    # ------------------------------------------------------------------
    # Mirror array
    # ------------------------------------------------------------------

    # dummy rows, contacted on their outer side only
    foreach {name y topc botc bar} [list bot $yd0 0 1 -1 top $yd1 1 0 1] {
        foreach nf $pieces x $starts piece {a b c d e} {
            mirror_dac::nfet mirror_dummy_${name}_$piece $x [expr {$y - 1.0}] $nf 2 7 $topc $botc
        }
        mirror_dac::rect metal1 0 [expr {$y + $bar * 0.9}] $aw [expr {$y + $bar * 1.39}]
    }

    # dummy columns tie their gates to their outer diffusion
    mirror_dac::rect metal1 [expr {$xa + 0.03}] [expr {$yd0 - 1.39}] [expr {$xa + 0.40}] [expr {$yd1 + 1.39}]
    mirror_dac::rect metal1 [expr {$xe - 0.40}] [expr {$yd0 - 1.39}] [expr {$xe - 0.03}] [expr {$yd1 + 1.39}]

    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$yr0 + $row * $row_pitch}]
        foreach nf $pieces x $starts piece {a b c d e} {
            mirror_dac::nfet mirror_${row}_$piece $x [expr {$yc - 1.0}] $nf 2 7
        }

        set nets [list vss vss [mirror_dac::pair_net $row 0] vss \
                      vss [mirror_dac::pair_net $row 1] vss \
                      vss [mirror_dac::single_net $row] \
                      vss [mirror_dac::pair_net $row 2] vss \
                      vss [mirror_dac::pair_net $row 3] vss vss]
        foreach x $columns net $nets {
            mirror_dac::tap_h $x [expr {$yc + $slot($net)}] $net
        }

        # vss onto the array's right ring bar
        mirror_dac::tap_h [expr {$aw - $ring / 2.0}] $yc vss h
    }

    # Gate lines are shared by rows and joined from the first to the last
    # unit. Every finger's poly also joins the lines above and below it, so
    # a via to the bus on every sixth line is enough.
    set gate_left  [expr {$xa + $finger + 0.31}]
    set gate_right [expr {$xe - $finger - 0.31}]
    set gate_via   [expr {$xe - $finger - 0.29 - 3.5}]
    for {set line 0} {$line <= $rows} {incr line} {
        set y [expr {$yr0 - 1.275 + $line * $row_pitch}]
        mirror_dac::rect metal1 $gate_left [expr {$y - 0.115}] $gate_right [expr {$y + 0.115}]
        if {$line % 6 == 0 || $line == $rows} {
            mirror_dac::tap_h $gate_via $y mirror_in h
            mirror_dac::tap_h [dict get $bus mirror_in] $y mirror_in
            mirror_dac::tap_v [dict get $bus mirror_in] $y mirror_in
        }
    }

    # array drain tracks onto the buses
    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$yr0 + $row * $row_pitch}]
        foreach net {bottin bottout bott3 bott2 bott1 bott0} {
            set key [format %.3f [expr {$yc + $slot($net)}]],$net
            if {[info exists mirror_dac::htracks($key)]} {
                mirror_dac::tap_v [dict get $bus $net] [expr {$yc + $slot($net)}] $net
                lappend mirror_dac::htracks($key) [dict get $bus $net]
            }
        }
    }

    # ------------------------------------------------------------------
    # Cascodes
    # ------------------------------------------------------------------
    # Rows line up with the array rows and share their gate strips. The
    # top five rows hold the trim legs, each with its switches and
    # complement to its right, so those rows keep their right part clear.

    set stack {}
    for {set row -1} {$row <= 8} {incr row} {
        lappend stack $row 10 bottin -0.8 mirror_in
    }
    for {set row 9} {$row <= 17} {incr row} {
        lappend stack $row 10 bottout 0.8 x
    }
    lappend stack 18 2 bottout 0.8 x
    lappend stack 19 4 bott3 0.8 leg3  20 4 bott3 0.8 leg3  21 4 bott2 0.8 leg2
    lappend stack 22 2 bott1 0.8 leg1  23 1 bott0 0.8 leg0

    foreach {row count source source_slot drain} $stack {
        set yc [expr {$yr0 + $row * $row_pitch}]
        mirror_dac::nfet cascode_$row $xc [expr {$yc - 1.0}] $count 2 1
        for {set i 0} {$i <= $count} {incr i} {
            set x [expr {$xc + 0.145 + $i * $cas_finger}]
            if {$i % 2 == 0} {
                mirror_dac::tap_h $x [expr {$yc + $source_slot}] $source
            } else {
                mirror_dac::tap_h $x $yc $drain
            }
        }
        foreach side {-1 1} {
            set y [expr {$yc + $side * 1.275}]
            mirror_dac::rect metal1 [expr {$xc + 0.31}] [expr {$y - 0.115}] \
                [expr {$xc + $count * $cas_finger - 0.02}] [expr {$y + 0.115}]
        }

        # sources from their buses, drains to the mirror input and to x
        set y [expr {$yc + $source_slot}]
        mirror_dac::tap_v [dict get $bus $source] $y $source
        lappend mirror_dac::htracks([format %.3f $y],$source) [dict get $bus $source]
        if {$drain in {mirror_in x}} {
            mirror_dac::tap_v [dict get $bus $drain] $yc $drain
            lappend mirror_dac::htracks([format %.3f $yc],$drain) [dict get $bus $drain]
        }
    }

    # ------------------------------------------------------------------
    # Steering switches and complements
    # ------------------------------------------------------------------
    # Per bit, left to right: on and dump switch (x, leg, vdd), a p-tap
    # for the inverter's source, the inverter nfet, then its pfet in one
    # n-well with the tap that carries vdd up to the port.

    set xq [expr {$xc + 4 * $cas_finger + 0.29 + 0.75}]
    set xn [expr {$xq + 2.88}]
    set xp [expr {$xn + 1.35}]
    set xt [expr {$xp + 1.03}]
    set vdd_bus [expr {$xt + 0.205}]
    set bit_rows {3 19  2 21  1 22  0 23}

    # the leg of bit 3 spans two rows, joined beside its cascodes
    set xj [expr {$xq - 0.375}]
    foreach row {19 20} {
        set yc [expr {$yr0 + $row * $row_pitch}]
        mirror_dac::tap_h $xj $yc leg3
        mirror_dac::tap_v $xj $yc leg3
    }

    foreach {bit row} $bit_rows {
        set yc [expr {$yr0 + $row * $row_pitch}]
        mirror_dac::nfet trim_switch_$bit $xq [expr {$yc - 0.5}] 2 1 0.5 1 0
        mirror_dac::nfet trim_inv_n_$bit $xn [expr {$yc - 0.21}] 1 0.42 0.15 1 0
        mirror_dac::pfet trim_inv_p_$bit $xp [expr {$yc - 0.42}] 1 0.84 0.15 1 0

        set d0 [expr {$xq + 0.145}]
        set d1 [expr {$xq + 0.935}]
        set d2 [expr {$xq + 1.725}]
        set g1 [expr {$xq + 0.54}]
        set g2 [expr {$xq + 1.33}]
        set gn [expr {$xn + 0.365}]
        set gp [expr {$xp + 0.365}]

        # leg from its cascode drains
        mirror_dac::tap_h $d1 $yc leg$bit

        # x and vdd leave the switch below its diffusion
        foreach x [list $d0 $d2] net [list x/b$bit vdd/b$bit] {
            mirror_dac::rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.96}] [expr {$x + 0.13}] [expr {$yc - 0.5}]
            mirror_dac::tap_h $x [expr {$yc - 0.8}] $net
        }
        mirror_dac::tap_v [dict get $bus x] [expr {$yc - 0.8}] x
        lappend mirror_dac::htracks([format %.3f [expr {$yc - 0.8}]],x/b$bit) [dict get $bus x]
        mirror_dac::tap_h $vdd_bus [expr {$yc - 0.8}] vdd/b$bit h

        # inverter source to a tap beside it and on to the ring
        set xs [expr {$xq + 2.17}]
        mirror_dac::tap_strip $xs [expr {$yc - 0.4}] [expr {$xs + 0.41}] [expr {$yc + 0.4}]
        mirror_dac::rect locali [expr {$xs + 0.2}] [expr {$yc - 0.1}] [expr {$xn + 0.2}] [expr {$yc + 0.1}]
        mirror_dac::tap_h [expr {$xs + 0.205}] $yc vss/b$bit
        mirror_dac::tap_h [expr {$wt - $ring / 2.0}] $yc vss/b$bit h

        # pfet source to the n-well tap
        mirror_dac::rect locali [expr {$xp + 0.5}] [expr {$yc - 0.1}] [expr {$xt + 0.2}] [expr {$yc + 0.1}]

        # complement from the inverter drains to the dump gate
        set xm [expr {($xn + 0.585 + $xp + 0.145) / 2.0}]
        mirror_dac::rect metal1 [expr {$xn + 0.47}] [expr {$yc - 0.1}] [expr {$xp + 0.26}] [expr {$yc + 0.1}]
        mirror_dac::rect metal1 [expr {$xm - 0.13}] [expr {$yc - 0.1}] [expr {$xm + 0.13}] [expr {$yc + 0.96}]
        mirror_dac::rect metal1 [expr {$g2 - 0.13}] [expr {$yc + 0.66}] [expr {$g2 + 0.13}] [expr {$yc + 0.96}]
        mirror_dac::tap_h $xm [expr {$yc + 0.8}] code${bit}b
        mirror_dac::tap_h $g2 [expr {$yc + 0.8}] code${bit}b

        # code to the on switch gate and both inverter gates
        foreach x [list $g1 $gn $gp] bottom {0.66 0.37 0.625} {
            mirror_dac::rect metal1 [expr {$x - 0.13}] [expr {$yc + $bottom}] [expr {$x + 0.13}] [expr {$yc + 1.36}]
            mirror_dac::tap_h $x [expr {$yc + 1.2}] code$bit
        }
        lappend mirror_dac::htracks([format %.3f [expr {$yc + 1.2}]],code$bit) [expr {$wt - 0.16}]
    }

    # n-well and its tap for the four pfets
    set ylow  [expr {$yr0 + 19 * $row_pitch - 1.2}]
    set yhigh [expr {$yr0 + 23 * $row_pitch + 0.42 + 0.5}]
    mirror_dac::rect nwell [expr {$xp - 0.23}] $ylow [expr {$xt + 0.59}] $yhigh
    mirror_dac::tap_strip $xt [expr {$ylow + 0.2}] [expr {$xt + 0.41}] [expr {$yhigh - 0.5}] \
        nsubdiff nsubdiffcont 1

    # ------------------------------------------------------------------
    # Wires and ports
    # ------------------------------------------------------------------

    mirror_dac::draw_tracks

    # ports on met2 across the top ring and at the right edge
    set ytap [expr {$ah - $ring - 0.35}]
    foreach {name x} [list mirror_in [dict get $bus mirror_in] x [dict get $bus x] vdd $vdd_bus] {
        mirror_dac::via $x $ytap h v
        mirror_dac::pin $name [expr {$x - 0.2}] [expr {$ytap - 0.16}] [expr {$x + 0.2}] $ah
    }

    # the buses run up to the port vias
    foreach {x y} [list [dict get $bus mirror_in] [expr {$yr0 - 1.275}] \
                       [dict get $bus x] [expr {$yr0 + 9 * $row_pitch}] \
                       $vdd_bus [expr {$yhigh - 0.5}]] {
        mirror_dac::rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$ytap + 0.16}]
    }

    # ota_bias from the top gate line of the cascodes
    set yline [expr {$yr0 + 23 * $row_pitch + 1.275}]
    set xg [expr {$xc + 0.29 + 0.5}]
    mirror_dac::via $xg $yline h v
    mirror_dac::pin ota_bias [expr {$xg - 0.2}] [expr {$yline - 0.16}] [expr {$xg + 0.2}] $ah

    # vss taken from the top ring
    mirror_dac::via 2.0 [expr {$ah - $ring / 2.0}] h h
    mirror_dac::pin vss 1.8 [expr {$ah - $ring}] 2.2 $ah

    foreach {bit row} $bit_rows {
        set y [expr {$yr0 + $row * $row_pitch + 1.2}]
        mirror_dac::pin code$bit [expr {$wt - 0.4}] [expr {$y - 0.13}] $wt [expr {$y + 0.13}]
    }

    select clear
    box [mirror_dac::grid $x0] [mirror_dac::grid $y0] \
        [mirror_dac::grid [expr {$x0 + $wt}]] [mirror_dac::grid [expr {$y0 + $ah}]]
    return [list $wt $ah]
}

# ============================================================================
# Bias loops and compensation
# ============================================================================
# Coordinates are in um from the origin passed to each proc. The gencells are
# placed by the lower-left corner of their bounding box, and the offsets below
# follow the kit generator's layout of each device.

# The loops draw with the shared procedures, whose origin each proc sets.
namespace eval loops {
    namespace path ::draw
}

# label alone, over metal drawn already
proc loops::text {name layer x1 y1 x2 y2} {
    magic::box {*}[at $x1 $y1] {*}[at $x2 $y2]
    magic::label $name c $layer
}

# every loop device without its own guard ring
proc loops::device {name type x y params {turn 0}} {
    draw::device $name $type $x $y [concat $params {guard 0}] $turn
}

# ----------------------------------------------------------------------------
# Bias loop
# ----------------------------------------------------------------------------
# Outline 55.11 um x 35.98 um. Pass device along the bottom in its own well,
# mirror load above it, and the OTA's NMOS in one column on the right.

proc bias_loop {x0 y0 prefix {vdd vdd} {vss vss} {vbias vbias} {sense sense}
                {bol bol} {drain drain} {ota_bias ota_bias}} {
    draw::origin $x0 $y0
    loops::draw_loop $prefix $vdd $vss $vbias $sense $bol $drain $ota_bias
}

proc loops::draw_loop {prefix vdd vss vbias sense bol drain ota_bias} {

    # pass device, 50 fingers, sources on the even strips
    fill nwell 0 0 41.17 11.825
    ring nsubdiff nsubdiffcont 0.18 0.18 40.99 11.645
    device ${prefix}_pass pfet_01v8_lvt 0.51 0.38 {w 10 l 0.5 nf 50 topc 1 botc 0}
    fill metal1 1.02 10.895 40.15 11.125
    fill metal2 0    2.1 40.6 3.1
    fill metal2 0    7.6 40.6 8.6
    for {set k 0} {$k <= 50} {incr k} {
        set x [expr {0.835 + 0.79 * $k}]
        if {$k % 2 == 0} {
            via1 $x 2.6
        } else {
            via1 $x 8.1
        }
    }
    fill locali 0.18 5.0 0.92 5.5
    fill locali 40.25 5.0 40.99 5.5

    # mirror load, two rows with common-centroid pairs
    # Upper row drains: mirror, output. Lower row: output, mirror.
    # Dummies are 0.5 um long on the shared end diffusion, to keep the
    # loop near 2,000 um2; their gate and both sides are on vdd.
    fill nwell 0 13.095 44.41 35.98
    ring nsubdiff nsubdiffcont 0.18 13.275 44.23 35.8
    device ${prefix}_load_d  pfet_01v8_lvt 1.30  13.92  {w 10 l 10 nf 4 topc 0 botc 0}
    device ${prefix}_load_u  pfet_01v8_lvt 1.30  24.375 {w 10 l 10 nf 4 topc 0 botc 1}
    device ${prefix}_dummy_dl pfet_01v8_lvt 0.51  13.73  {w 10 l 0.5 nf 1 topc 0 botc 1}
    device ${prefix}_dummy_dr pfet_01v8_lvt 42.46 13.73  {w 10 l 0.5 nf 1 topc 0 botc 1}
    device ${prefix}_dummy_ul pfet_01v8_lvt 0.51  24.565 {w 10 l 0.5 nf 1 topc 1 botc 0}
    device ${prefix}_dummy_ur pfet_01v8_lvt 42.46 24.565 {w 10 l 0.5 nf 1 topc 1 botc 0}
    foreach bx {0.51 42.46} {
        fill metal1 [expr {$bx + 0.21}] 13.795 [expr {$bx + 1.23}] 14.33
        fill metal1 [expr {$bx + 0.21}] 34.775 [expr {$bx + 1.23}] 35.31
    }
    foreach y {19.0 29.5} {
        fill locali 0.18 $y 0.92 [expr {$y + 0.5}]
        fill locali 43.49 $y 44.23 [expr {$y + 0.5}]
    }

    # mirror gates and diode drains
    # The lower row has no gate contacts and is joined to the upper row's
    # fingers in poly. The 0.03 um poly bridge keeps the upper contacts
    # 0.235 um from the lower diffusion (licon.9).
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {1.77 + 10.29 * $j}]
        fill poly $x 24.3 [expr {$x + 10.0}] 24.45
    }
    fill metal1 1.81  24.44 44.9  24.67
    fill metal1 11.80 24.5  12.03 24.9
    fill metal1 32.38 24.2  32.61 24.5

    # vdd lines over both rows
    fill metal2 0.3 15.4 43.9 16.4
    fill metal2 0.3 32.1 43.9 33.1
    fill metal2 0.3 15.4 1.3  33.1
    fill metal2 4.0 32.1 5.0  35.98
    foreach k {0 2 4} {
        set x [expr {1.625 + 10.29 * $k}]
        via1 $x 15.9
        via1 $x 32.6
    }

    # OTA output over the load, down to the pass gate and up to the port
    fill metal2 10.0  21.6 45.15 27.4
    fill metal2 44.55 10.7 45.15 35.98
    fill metal2 39.2  10.7 45.15 11.3
    fill metal2 44.55 33.5 47.2  34.1
    via1 32.495 26.5
    via1 11.915 22.5
    via1 39.8   11.01 h

    # NMOS column: tail, then dummy, input pair and dummy turned upright
    # The pair's dummies are on their own diffusion and wholly on vss, since
    # a shared end would put a drain on them.
    ring psubdiff psubdiffcont 45.6 12.47 55.11 35.8
    device ${prefix}_tail     nfet_01v8 46.20 12.85 {w 2 l 4 nf 1 topc 1 botc 0}
    device ${prefix}_dummy_nl nfet_01v8 46.07 15.72 {w 8 l 0.5 nf 1 topc 1 botc 0} 1
    device ${prefix}_pair     nfet_01v8 46.07 17.07 {w 8 l 8 nf 2 topc 1 botc 0} 1
    device ${prefix}_dummy_nu nfet_01v8 46.07 34.21 {w 8 l 0.5 nf 1 topc 1 botc 0} 1

    # input pair: sense finger and output drain on top, vbias below
    fill metal1 44.6 17.10 44.9 24.67
    fill metal1 44.6 17.10 46.3 17.33
    via1 47.0    33.795 h
    via1 50.635  25.505 h
    via1 50.635  13.98
    fill metal2 50.45 13.8 50.85 25.7
    via1 54.475  21.0
    via1 54.475  30.0
    fill metal2 54.3 20.7 55.11 21.3
    fill metal2 54.3 29.7 55.11 30.3

    # dummies and tail source to the ring
    foreach y {15.72 34.21} {
        fill metal1 54.0 [expr {$y + 0.03}] 54.59 [expr {$y + 1.05}]
    }
    fill locali 45.6 15.78 46.4 15.95
    fill locali 45.6 35.06 46.4 35.23
    fill locali 45.6 13.5  46.43 13.9

    # tail source and gate down to the bottom edge
    fill metal2 46.1 0 46.6 14.1
    fill metal2 48.2 0 48.8 15.4
    via1 46.345 13.98
    via1 48.5   15.255 h

    # ports and internal nets
    text $vdd      metal2 4.0   35.5  5.0   35.98
    text $vss      metal2 46.1  0     46.6  0.5
    text $vbias    metal2 54.6  20.7  55.11 21.3
    text $sense    metal2 54.6  29.7  55.11 30.3
    text $bol      metal2 0     2.1   0.5   3.1
    text $drain    metal2 0     7.6   0.5   8.6
    text $ota_bias metal2 48.2  0     48.8  0.5
    text ${prefix}_gate        metal2 44.55 35.5  45.15 35.98
    text ${prefix}_xota_tail   metal2 50.45 20.0  50.85 20.4
    text ${prefix}_xota_mirror metal1 44.6  20.0  44.9  20.4
}

# ----------------------------------------------------------------------------
# Compensation capacitors
# ----------------------------------------------------------------------------
# Outline 64.66 um x 63.95 um, four units in two columns. The left column is
# mirrored, so the four top plates meet on a met4 spine down the middle. Two
# groups side by side make a block of 129.32 um x 63.95 um, and the core
# reaches each spine and the vdd plate from outside the block.

proc compensation {x0 y0 prefix} {
    draw::origin $x0 $y0
    loops::draw_caps $prefix
}

proc loops::draw_caps {prefix} {
    set left   16.18
    set right  48.48
    set bottom 17.6
    set top    48.5

    # units
    foreach {unit cx cy} [list 1 $left $bottom 2 $right $bottom \
                               3 $left $top    4 $right $top] {
        device ${prefix}_cc$unit cap_mim_m3_1 [expr {$cx - 15.93}] \
            [expr {$cy - 15.2}] {w 30 l 30}
        if {$cx == $left} {
            magic::select cell ${prefix}_cc$unit
            magic::sideways
            magic::select clear
        }
    }

    # bottom plate on vdd, top-plate spine
    fill metal3 0.25 2.4 64.41 63.7
    fill metal4 31.58 0.25 33.08 63.305
}

# ============================================================================
# Core
# ============================================================================
# The joining wires use the shared drawing procedures at the core's origin.
namespace eval core {
    namespace path {::loops ::draw}
    variable loop_x   107.0  ;# loops right of the array, 1.96 um channel
    variable loop_h   35.98
    variable loop_gap 1.44   ;# pass-device wells of the two loops 1.27 um apart at least
}

# met5 down to met2, for the capacitors' top plates
proc core::stack {x y} {
    fill metal5 [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
    fill metal4 [expr {$x - 0.6}]  [expr {$y - 0.6}]  [expr {$x + 0.6}]  [expr {$y + 0.6}]
    fill via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    fill metal3 [expr {$x - 0.3}]  [expr {$y - 0.3}]  [expr {$x + 0.3}]  [expr {$y + 0.3}]
    via3 $x $y
    via2 $x $y
}

# ----------------------------------------------------------------------------
# Floor plan and joining wires
# ----------------------------------------------------------------------------

proc skim_core {} {
    core::draw
}

proc core::draw {} {
    variable loop_x
    variable loop_h
    variable loop_gap
    set lx $loop_x
    set lh $loop_h
    set gap $loop_gap
    set ya [expr {$lh + $gap}]
    set gate_x [expr {$lx + 44.85}]
    set vss_x  [expr {$lx + 46.35}]
    set bias_x [expr {$lx + 48.5}]
    set vdd_x  [expr {$lx + 0.8}]
    set port_x [expr {$lx + 54.6}]
    set mid    [expr {$lh + $gap / 2.0}]

    # blocks
    mirror_dac 0 0
    bias_loop $lx 0   xblind  vdd vss vbias sense_blind bol_blind mirror_in ota_bias
    bias_loop $lx $ya xactive vdd vss vbias sense_act   bol_act   x         ota_bias
    compensation 0     0 xactive
    compensation 64.66 0 xblind

    draw::origin 0.0 0.0

    # One vdd plate under all eight capacitors
    fill metal3 64.41 2.4 64.91 63.7

    # top plates over met5 to each loop's gate
    # The active group's strap crosses the blind group, whose top plates are
    # met4 too, so both straps run on met5.
    foreach {spine y} [list 32.33 [expr {$ya + 20.0}] 96.99 20.0] {
        fill metal5 [expr {$spine - 0.8}] [expr {$y - 0.8}] [expr {$gate_x + 0.8}] [expr {$y + 0.8}]
        fill via4   [expr {$spine - 0.59}] [expr {$y - 0.59}] [expr {$spine + 0.59}] [expr {$y + 0.59}]
        stack $gate_x $y
    }

    # loop vdd runs up to the plate, clear of the capacitors
    # No via2 may lie under a capacitor, so the plate is carried right of
    # the block to each loop's lower vdd run.
    foreach y [list 15.9 [expr {$ya + 15.9}]] {
        fill metal3 129.0 [expr {$y - 0.4}] 131.5 [expr {$y + 0.4}]
        via2 131.2 $y
    }

    # vbias joined at the loops' right edge, over the NMOS columns
    fill metal3 [expr {$port_x + 0.1}] 20.8 [expr {$port_x + 0.4}] [expr {$ya + 21.2}]
    via2 [expr {$port_x + 0.25}] 21.0
    via2 [expr {$port_x + 0.25}] [expr {$ya + 21.0}]

    # vss and ota_bias from the blind loop's lower ends, up past its NMOS
    # column on met3, to the active loop and into the gap between the loops
    foreach {x top} [list $vss_x 13.9 $bias_x 15.2] {
        fill metal3 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$ya + 0.3}]
        via2 $x $top
        via2 $x [expr {$ya + 0.3}]
    }
    via2 $vss_x  [expr {$mid - 0.42}]
    via1 $vss_x  [expr {$mid - 0.42}]
    via2 $bias_x [expr {$mid + 0.28}]
    via1 $bias_x [expr {$mid + 0.28}]

    # gap runs: vss to the array's right ring bar, ota_bias to its channel track
    fill metal1 104.8 [expr {$mid - 0.57}] $vss_x  [expr {$mid - 0.27}]
    fill metal1 105.85 [expr {$mid + 0.13}] $bias_x [expr {$mid + 0.43}]

    # channel tracks between the array and the loops, met2
    # mirror_in to the blind loop's drain, ota_bias, x to the active loop's
    set tracks [list mirror_in 105.5 8.1 67.0 87.8 \
                     ota_bias  106.0 [expr {$mid + 0.28}] 69.7 92.05 \
                     x         106.55 [expr {$ya + 8.1}] 68.5 88.4]
    foreach {net x bottom level port} $tracks {
        fill metal2 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] $level
        via2 $x $level
        fill metal3 [expr {$port - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
        via2 $port $level
        fill metal2 [expr {$port - 0.15}] 65.5 [expr {$port + 0.15}] $level
    }
    via1 106.0 [expr {$mid + 0.28}]
    fill metal2 105.5 7.95 $lx 8.25
    fill metal2 106.55 [expr {$ya + 7.95}] $lx [expr {$ya + 8.25}]

    # array vdd to the active loop's vdd port, met3 above the array
    fill metal3 102.75 70.85 [expr {$lx + 4.65}] 71.15
    via2 102.925 71.0
    fill metal2 102.775 65.5 103.075 71.0
    via2 [expr {$lx + 4.5}] 71.0
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

load skim_core
skim_core
draw::finish skim_core
quit -noprompt
