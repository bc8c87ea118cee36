# ----------------------------------------------------------------------------
# felsa_column.tcl   whole column, drawn blocks stacked in 34 um
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Each block's origin in the column, bottom to top, with the size of its
# slot. Paths are from the column's build folder.

set routed ../../flow/results/sky130hd/trim_register/base/6_final.gds

#                 GDS                x       y   width  height
set plan [list \
    trim_register $routed          0.00    0.00  34.00   24.48 \
    bias_gen      ../bias_gen.gds  0.00   27.88  32.53   14.84 \
    ctia          ../ctia.gds      0.00   46.92  34.00  173.78 \
    skim_core     ../skim_core.gds 0.00  226.00  34.00  350.00 \
]

set width 34.0
foreach {name gds x y w h} $plan {
    set bottom($name) $y
    set top($name)    [expr {$y + $h}]
}

# Five lines cross the CTIA in the margins that Cint leaves. Its met3 plate
# keeps met3 out of the left margin (capm.11 asks 1.34 um from the capm), so
# four run on met4, ota_bias and code2 nearest the top plates (x). Each is
# given by layer and centre.
array set track {
    code3     {metal4  0.30}
    ota_bias  {metal4  0.90}
    code2     {metal4 31.80}
    code0     {metal4 33.50}
    code1     {metal3 33.55}
}

# Full-width met1 lines in the gaps, which join where columns abut
set gap_lines {
    register_vss  24.95 0.48
    register_vdd  25.75 0.48
    vss          221.20 0.48
    vdd          222.00 0.48
    ctia_reset   222.80 0.30
    vcm          223.50 0.30
}
foreach {name y w} $gap_lines {
    dict set line_y $name $y
    dict set line_w $name $w
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# upright line centred on x
proc upright {layer x w y1 y2} {
    draw::fill $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# level line centred on y
proc level {layer y w x1 x2} {
    draw::fill $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# via stack between two metals, numbered 1 to 4
# A met3 landing is widened to the layer's minimum area (met3.6).
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        switch $k {
            1 { draw::via1 $x $y h }
            2 { draw::via2 $x $y }
            3 { draw::via3 $x $y }
        }
    }
    if {$from < 3 && $to > 3} {
        draw::fill metal3 [expr {$x - 0.33}] [expr {$y - 0.19}] [expr {$x + 0.33}] [expr {$y + 0.19}]
    }
}

# crossing line, from a pin over its track to the core's pin
# The first met2 covers the whole pin, because the flow draws a pin past
# the end of its route on the pin layer alone.
proc crossing {net x_from y_start y_from y_to x_to y_end} {
    lassign $::track($net) layer x
    set n [string index $layer end]
    upright metal2 $x_from 0.28 $y_start $y_from
    stack $x_from $y_from 2 $n
    level $layer $y_from 0.3 [expr {min($x_from, $x) - 0.15}] [expr {max($x_from, $x) + 0.15}]
    upright $layer $x 0.3 [expr {$y_from - 0.15}] [expr {$y_to + 0.15}]
    stack $x $y_to $n 4
    level metal4 $y_to 0.3 [expr {min($x_to, $x) - 0.15}] [expr {max($x_to, $x) + 0.15}]
    stack $x_to $y_to 2 4
    upright metal2 $x_to 0.4 $y_to $y_end
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Each block is read as written, so every kit cell keeps its own geometry.

gds readonly true
gds noduplicates true
foreach {name gds x y w h} $plan {
    if {![file exists $gds]} {
        error "felsa_column: no $gds"
    }
    gds read $gds
}

load felsa_column
magic::box 0um 0um 1um 1um
set grid [lindex [magic::box values] 2]

# Each block is placed by its own origin and must lie within its slot.
foreach {name gds x y w h} $plan {
    magic::box {*}[draw::at $x $y] {*}[draw::at $x $y]
    magic::getcell $name child 0 0
    magic::identify x$name
    lassign [lmap value [magic::box values] {expr {double($value) / $grid}}] x1 y1 x2 y2
    if {$x1 < $x - 0.003 || $y1 < $y - 0.003 || $x2 > $x + $w + 0.003 || $y2 > $y + $h + 0.003} {
        error "felsa_column: $name spans $x1 $y1 to $x2 $y2, out of its slot at $x $y, $w x $h"
    }
    magic::select clear
}

# ============================================================================
# Register to bias generator
# ============================================================================
# The register's met4 straps drop onto the two supply lines below the turns
# of the code lines onto their tracks.

proc register_gap {} {
    set y $::top(trim_register)
    foreach {x line} {3.08 register_vss  27.08 register_vdd} {
        set line_y [dict get $::line_y $line]
        draw::fill metal4 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [expr {$line_y + 0.19}]
        stack $x $line_y 1 4
    }
}

# ============================================================================
# Supplies
# ============================================================================
# vss runs up the left edge on met2 and vdd up the right, from the register's
# lines through the bias generator's rails to the CTIA's bus stubs. The CTIA
# carries both to its top edge on its own buses.

proc supplies {} {
    set vss_line [dict get $::line_y register_vss]
    set vdd_line [dict get $::line_y register_vdd]
    set bias_vss [expr {$::bottom(bias_gen) + 0.21}]
    set bias_vdd [expr {$::top(bias_gen) - 0.325}]
    set ctia_pins [expr {$::bottom(ctia) + 0.5}]

    upright metal2 0.545 0.3 [expr {$vss_line - 0.16}] $ctia_pins
    draw::via1 0.545 $vss_line h
    draw::via1 0.545 $bias_vss h

    upright metal2 33.455 0.3 [expr {$vdd_line - 0.16}] $ctia_pins
    draw::via1 33.455 $vdd_line h
    draw::via1 33.455 $bias_vdd h

    # the bias generator's rails out to the right edge
    draw::fill metal1 32.53 $::bottom(bias_gen) $::width [expr {$::bottom(bias_gen) + 0.42}]
    draw::fill metal1 32.53 [expr {$::top(bias_gen) - 0.47}] $::width [expr {$::top(bias_gen) - 0.18}]

    # CTIA's top pins down to the lines, lines up to the core's pins
    set y $::top(ctia)
    set vss_line [dict get $::line_y vss]
    set vdd_line [dict get $::line_y vdd]
    upright metal2 0.545 0.3 [expr {$y - 0.5}] [expr {$vss_line + 0.16}]
    draw::via1 0.545 $vss_line h
    upright metal2 33.455 0.3 [expr {$y - 0.5}] [expr {$vdd_line + 0.16}]
    draw::via1 33.455 $vdd_line h

    stack 15.2 $vss_line 1 3
    draw::fill metal3 13.0 [expr {$vss_line - 0.19}] 16.0 $::bottom(skim_core)
    stack 18.5 $vdd_line 1 3
    draw::fill metal3 17.0 [expr {$vdd_line - 0.19}] 20.0 $::bottom(skim_core)
}

# ============================================================================
# Bias lines
# ============================================================================
# Each line leaves the bias generator on met2, runs level on met3 and enters
# the CTIA on met2, with the met3 kept 1.34 um below the capm (capm.11).
# ota_bias turns onto its met4 track level with ctia_pbias.

proc bias_lines {} {
    set from $::top(bias_gen)
    set to   [expr {$::bottom(ctia) + 0.5}]
    foreach {net x_from x_to y} {
        ctia_nbias     15.80  1.86  43.25
        ctia_pbias      7.00 32.70  43.95
        ctia_pcascode  12.50 32.14  44.65
        ctia_ncascode  21.00 31.58  45.35
    } {
        upright metal2 $x_from 0.3 [expr {$from - 0.5}] $y
        draw::via2 $x_from $y
        level metal3 $y 0.3 [expr {min($x_from, $x_to)}] [expr {max($x_from, $x_to)}]
        draw::via2 $x_to $y
        upright metal2 $x_to 0.3 $y $to
    }
}

# ============================================================================
# Crossing lines
# ============================================================================
# code1 climbs on met3 and takes met4 above the CTIA to cross x.

proc crossing_lines {} {
    set register [expr {$::top(trim_register) - 0.8}]
    set bias     [expr {$::top(bias_gen) - 0.5}]
    foreach {net x_from y_start y_from y_to x_to} [list \
        code3     10.81 $register  26.55 224.80  4.00 \
        code0     25.53 $register  26.55 224.10 10.00 \
        code2      8.05 $register  27.25 223.40  6.00 \
        code1     22.77 $register  27.25 224.80  8.00 \
        ota_bias   6.00 $bias      43.95 224.10  2.00 \
    ] {
        crossing $net $x_from $y_start $y_from $y_to $x_to $::bottom(skim_core)
    }
}

# ============================================================================
# Joins above the CTIA
# ============================================================================

proc ctia_joins {} {
    set y $::top(ctia)

    # x straight up on met3, sense onto it on met2
    draw::fill metal3 22.2 $y 24.8 $::bottom(skim_core)
    upright metal2 31.02 0.3 [expr {$y - 0.5}] 221.75
    level metal2 221.60 0.3 24.315 31.17
    draw::via2 24.5 221.60

    # reset and vcm onto their lines
    foreach {net x} {ctia_reset 14.0  vcm 31.58} {
        set line_y [dict get $::line_y $net]
        upright metal2 $x 0.3 [expr {$y - 0.5}] [expr {$line_y + 0.16}]
        draw::via1 $x $line_y h
    }
}

# ============================================================================
# Joins above the core
# ============================================================================
# sense_act joins bol_act and sense_blind joins bol_blind on met2 in a strip
# above the core, which is the column's top edge.

proc core_joins {} {
    set y $::top(skim_core)
    foreach x {4.0 6.0 17.0 28.0 30.0} {
        upright metal2 $x 0.4 $y [expr {$y + 0.6}]
    }
    draw::fill metal2 3.8 [expr {$y + 0.2}] 6.2 [expr {$y + 0.6}]
    draw::fill metal2 27.8 [expr {$y + 0.2}] 30.2 [expr {$y + 0.6}]
}

# ============================================================================
# Lines and ports
# ============================================================================

proc lines_and_ports {} {
    foreach {name y w} $::gap_lines {
        level metal1 $y $w 0 $::width
    }

    # supplies and shared inputs at the left edge of their lines
    foreach {net line} {vss vss  vdd vdd  ctia_reset ctia_reset  vcm vcm} {
        set y [dict get $::line_y $line]
        set half [expr {[dict get $::line_w $line] / 2.0}]
        draw::pin $net metal1 0 [expr {$y - $half}] 0.5 [expr {$y + $half}]
    }

    # register pins at the column's edges
    foreach {net x y} {
        trim_rst_n  0.0   5.10
        trim_load   0.0   9.86
        trim_clk    0.0  14.62
        trim_sdi    0.0  19.38
        trim_sdo   33.2  19.38
    } {
        draw::pin $net metal3 $x [expr {$y - 0.15}] [expr {$x + 0.8}] [expr {$y + 0.15}]
    }

    set y $::bottom(bias_gen)
    draw::pin ibias metal2 9.85 $y 10.15 [expr {$y + 0.5}]
    set y $::top(ctia)
    draw::pin vout metal4 32.43 [expr {$y - 0.5}] 32.91 $y
    set y [expr {$::top(skim_core) + 0.6}]
    foreach {net x} {bol_act 4.0  vbias 17.0  bol_blind 30.0} {
        draw::pin $net metal2 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] $y
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

register_gap
supplies
bias_lines
crossing_lines
ctia_joins
core_joins
lines_and_ports
draw::finish felsa_column
quit -noprompt
