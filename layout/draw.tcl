# ----------------------------------------------------------------------------
# draw.tcl   drawing procedures shared by the block scripts
# ----------------------------------------------------------------------------
# Coordinates are in um from the origin set by draw::origin. Gencells are
# placed by the lower-left corner of their bounding box.

namespace eval draw {
    variable ox 0.0
    variable oy 0.0
}

proc draw::origin {x y} {
    variable ox
    variable oy
    set ox $x
    set oy $y
}

# on the 5 nm grid
proc draw::at {x y} {
    variable ox
    variable oy
    return [list [format %.3fum [expr {round(($ox + $x) / 0.005) * 0.005}]] \
                 [format %.3fum [expr {round(($oy + $y) / 0.005) * 0.005}]]]
}

proc draw::fill {layer x1 y1 x2 y2} {
    magic::box {*}[at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}]] \
               {*}[at [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    magic::paint $layer
}

# Port label on metal, in the top cell
proc draw::pin {name layer x1 y1 x2 y2} {
    fill $layer $x1 $y1 $x2 $y2
    magic::box {*}[at $x1 $y1] {*}[at $x2 $y2]
    magic::label $name c $layer
}

# Label alone, over metal drawn already
proc draw::text {name layer x1 y1 x2 y2} {
    magic::box {*}[at $x1 $y1] {*}[at $x2 $y2]
    magic::label $name c $layer
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# li to met1, one contact
proc draw::mcon {x y} {
    fill locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    fill mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    fill metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# met1 to met2, widened along dir (v or h) on met1 for its enclosure
proc draw::via1 {x y {dir v}} {
    if {$dir eq "v"} {
        fill metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        fill metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        fill metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        fill metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    fill via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met2 to met3
proc draw::via2 {x y} {
    fill metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    fill metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    fill via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

# met3 to met4
proc draw::via3 {x y} {
    fill metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    fill metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    fill via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ----------------------------------------------------------------------------
# Taps and guard rings
# ----------------------------------------------------------------------------

# Tap strip with contacts, li and met1 along its length
proc draw::tap_strip {diff cont x1 y1 x2 y2} {
    fill $diff   $x1 $y1 $x2 $y2
    fill locali  $x1 $y1 $x2 $y2
    fill metal1  $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        fill $cont [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        fill mcon  [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        fill $cont [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        fill mcon  [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Tap strip with contacts on li only, for rows that met1 crosses
proc draw::tap_line {diff cont x1 y1 x2 y2} {
    fill $diff  $x1 $y1 $x2 $y2
    fill locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        fill $cont [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        fill $cont [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Ring of 0.29 um tap strips with li and met1, outer edges given, so that
# the ring can carry a supply rail
proc draw::tap_ring {diff cont x1 y1 x2 y2} {
    set w 0.29
    tap_strip $diff $cont $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_strip $diff $cont $x1 [expr {$y2 - $w}] $x2 $y2
    tap_strip $diff $cont $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    tap_strip $diff $cont [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
}

# Ring of 0.17 um on li, outer edges given. The contacts stop short of the
# corners, as in the kit generator's own guard rings.
proc draw::ring {diff cont x1 y1 x2 y2} {
    set w 0.17
    set c 0.48
    foreach layer [list $diff locali] {
        fill $layer $x1 $y1 $x2 [expr {$y1 + $w}]
        fill $layer $x1 [expr {$y2 - $w}] $x2 $y2
        fill $layer $x1 $y1 [expr {$x1 + $w}] $y2
        fill $layer [expr {$x2 - $w}] $y1 $x2 $y2
    }
    fill $cont [expr {$x1 + $c}] $y1 [expr {$x2 - $c}] [expr {$y1 + $w}]
    fill $cont [expr {$x1 + $c}] [expr {$y2 - $w}] [expr {$x2 - $c}] $y2
    fill $cont $x1 [expr {$y1 + $c}] [expr {$x1 + $w}] [expr {$y2 - $c}]
    fill $cont [expr {$x2 - $w}] [expr {$y1 + $c}] $x2 [expr {$y2 - $c}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Kit gencell with its bounding box's lower-left corner at x y. A turned
# device is rotated clockwise by 90 degrees, so its local (u, v) lands at
# (x + v, y + width - u).
proc draw::device {name type x y params {turn 0}} {
    magic::box {*}[at $x $y] {*}[at $x $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    if {$turn} {
        magic::select clear
        magic::select cell $name
        magic::rotate 90
    }
    magic::select clear
}

# Kit gencell placed by its diffusion's lower-left corner. Past the diffusion
# the kit draws a gate contact to 0.44 um (nfet) or 0.5 um (pfet), a bare
# poly end to 0.13 um or 0.31 um, and a pfet's well 0.18 um past its ends.
# A turned device has its botc contacts on the left and topc on the right.
proc draw::mos {name type x y params {turn 0}} {
    set pfet [string match p* $type]
    set side [expr {[dict get $params botc] ? ($pfet ? 0.5 : 0.44) : ($pfet ? 0.31 : 0.13)}]
    set end  [expr {$pfet ? 0.18 : 0.0}]
    if {$turn} {
        device $name $type [expr {$x - $side}] [expr {$y - $end}] $params 1
    } else {
        device $name $type [expr {$x - $end}] [expr {$y - $side}] $params
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Abutment box from the origin, which GDS and LEF take as the outline. The
# property is kept in lambda, whereas the box reports internal units.
proc draw::outline {width height} {
    magic::box 0um 0um [format %.3fum $width] [format %.3fum $height]
    lassign [magic::tech lambda] num den
    magic::property FIXED_BBOX [lmap v [magic::box values] {expr {$v * $num / $den}}]
}

# Magic's DRC count goes to the log, then every cell and the GDS are written.
# The Makefile takes the GDS as the proof of a whole run.
proc draw::finish {cell} {
    magic::select top cell
    magic::drc style drc(full)
    magic::drc check
    magic::drc catchup
    puts "$cell: [magic::drc list count total] Magic DRC errors"
    foreach {why boxes} [magic::drc listall why] {
        puts "$cell: [llength $boxes] x $why, first at [lindex $boxes 0]"
    }
    magic::writeall force
    magic::gds write $cell.gds
}
