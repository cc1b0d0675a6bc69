# trim_ladder layout, run by Magic with the kit's magicrc

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout
cd $root/build/layout
file delete -force trim_ladder.mag trim_ladder.gds

load trim_ladder
snap internal

proc rect {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    box [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

proc via1 {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc ptap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {abs($x1 - $x0) > abs($y1 - $y0)} {
        set yc [expr {($y0 + $y1) / 2.0}]
        rect psc [expr {min($x0, $x1) + 0.22}] [expr {$yc - 0.08}] [expr {max($x0, $x1) - 0.22}] [expr {$yc + 0.08}]
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        rect psc [expr {$xc - 0.08}] [expr {min($y0, $y1) + 0.22}] [expr {$xc + 0.08}] [expr {max($y0, $y1) - 0.22}]
    }
}

# Each rhigh head has poly 0.43 past the body and a contact row 0.2 to 0.36 past it, exactly
# 0.2 from the salicide block (Rhi.d). A trim pulls the contacts and Metal1 back from one side.
proc rhigh_v {x y w l {trim_left 0} {trim_right 0}} {
    set x1 [expr {$x + $w}]
    set y1 [expr {$y + $l}]
    rect xres $x $y $x1 $y1
    foreach {edge sign} [list $y -1 $y1 1] {
        rect poly $x $edge $x1 [expr {$edge + $sign * 0.43}]
        rect m1 [expr {$x + 0.02 + $trim_left}] [expr {$edge + $sign * 0.095}] \
                [expr {$x1 - 0.02 - $trim_right}] [expr {$edge + $sign * 0.385}]
        rect pc [expr {$x + 0.07 + $trim_left}] [expr {$edge + $sign * 0.2}] \
                [expr {$x1 - 0.07 - $trim_right}] [expr {$edge + $sign * 0.36}]
    }
}

proc rhigh_h {x y w l} {
    set x1 [expr {$x + $l}]
    set y1 [expr {$y + $w}]
    rect xres $x $y $x1 $y1
    foreach {edge sign} [list $x -1 $x1 1] {
        rect poly $edge $y [expr {$edge + $sign * 0.43}] $y1
        rect m1 [expr {$edge + $sign * 0.095}] [expr {$y + 0.02}] [expr {$edge + $sign * 0.385}] [expr {$y1 - 0.02}]
        rect pc [expr {$edge + $sign * 0.2}] [expr {$y + 0.07}] [expr {$edge + $sign * 0.36}] [expr {$y1 - 0.07}]
    }
}

# Two sg13_hv_nmos, w=1 l=0.5, sharing the middle diffusion. The left gate goes up to
# the CB rail, the right gate down to the C rail.
proc switch_pair {cx y0} {
    foreach {layer x0 x1} {hvndiff -1.03 -0.69 hvnfet -0.69 -0.19 hvndiff -0.19 0.19
                           hvnfet 0.19 0.69 hvndiff 0.69 1.03} {
        rect $layer [expr {$cx + $x0}] [expr {$y0 - 0.5}] [expr {$cx + $x1}] [expr {$y0 + 0.5}]
    }
    rect poly [expr {$cx - 0.69}] [expr {$y0 - 0.68}] [expr {$cx - 0.19}] [expr {$y0 - 0.5}]
    rect poly [expr {$cx - 0.69}] [expr {$y0 + 0.5}] [expr {$cx - 0.19}] [expr {$y0 + 0.87}]
    rect poly [expr {$cx + 0.19}] [expr {$y0 + 0.5}] [expr {$cx + 0.69}] [expr {$y0 + 0.68}]
    rect poly [expr {$cx + 0.19}] [expr {$y0 - 0.87}] [expr {$cx + 0.69}] [expr {$y0 - 0.5}]
    foreach dx {-0.88 0 0.88} {
        rect m1 [expr {$cx + $dx - 0.15}] [expr {$y0 - 0.43}] [expr {$cx + $dx + 0.15}] [expr {$y0 + 0.43}]
        rect hvndc [expr {$cx + $dx - 0.08}] [expr {$y0 - 0.43}] [expr {$cx + $dx + 0.08}] [expr {$y0 + 0.43}]
    }
    rect m1 [expr {$cx - 0.655}] [expr {$y0 + 0.615}] [expr {$cx - 0.225}] [expr {$y0 + 1.4}]
    rect pc [expr {$cx - 0.58}] [expr {$y0 + 0.64}] [expr {$cx - 0.3}] [expr {$y0 + 0.8}]
    rect m1 [expr {$cx + 0.225}] [expr {$y0 - 1.4}] [expr {$cx + 0.655}] [expr {$y0 - 0.615}]
    rect pc [expr {$cx + 0.3}] [expr {$y0 - 0.8}] [expr {$cx + 0.58}] [expr {$y0 - 0.64}]
}

# Unit row
set pitch 5.48
set unit_w 5.0
set unit_l 12.59
set slots 33
set row_right [expr {($slots - 1) * $pitch + $unit_w}]
set top_head [expr {$unit_l + 0.24}]
set bottom_head -0.24

# Tap j is taken on the gap left of slot j + 1, so every tap line sits on the same grid
proc gap {j} {expr {($j + 1) * $::pitch - 0.24}}

# Dummies in slots 0 and 32 go to VSS, with their inner contacts trimmed clear of t0 and t31
rhigh_v 0 0 $unit_w $unit_l 0 0.53
for {set slot 1} {$slot < $slots - 1} {incr slot} {
    rhigh_v [expr {$slot * $pitch}] 0 $unit_w $unit_l
}
rhigh_v [expr {($slots - 1) * $pitch}] 0 $unit_w $unit_l 0.53 0

# Series junctions, odd taps on top, even taps below
for {set j 0} {$j < 32} {incr j} {
    set x [gap $j]
    set y [expr {$j % 2 ? $top_head : $bottom_head}]
    rect m1 [expr {$x - 0.39}] [expr {$y - 0.145}] [expr {$x + 0.39}] [expr {$y + 0.145}]
    via1 $x $y
}

# End sections, top and bottom chains in alternate rows so that both see the same gradient
set long_w 2.0
set long_l 176.13
set stack_pitch 2.48
set stack_x [expr {($row_right - $long_l) / 2.0}]
set stack_y [expr {$unit_l + 0.43 + 1.0}]
set stack_right [expr {$stack_x + $long_l}]
set head_left [expr {$stack_x - 0.24}]
set head_right [expr {$stack_right + 0.24}]
proc row_y {row} {expr {$::stack_y + $row * $::stack_pitch + $::long_w / 2.0}}

for {set row 0} {$row < 16} {incr row} {
    rhigh_h $stack_x [expr {$stack_y + $row * $stack_pitch}] $long_w $long_l
}

# Bridges two rows apart: XRB on the outer columns, XRT on the inner ones
set outer_left 0.45
set inner_left 1.05
set inner_right [expr {$stack_right + 1.055}]
set outer_right [expr {$stack_right + 1.655}]
foreach {rows column} [list \
        {0 2} $outer_right {2 4} $outer_left {4 6} $outer_right {6 8} $outer_left \
        {8 10} $outer_right {10 12} $outer_left {12 14} $outer_right \
        {1 3} $inner_left {3 5} $inner_right {5 7} $inner_left {7 9} $inner_right \
        {9 11} $inner_left {11 13} $inner_right {13 15} $inner_left] {
    set head [expr {$column > $stack_x ? $head_right : $head_left}]
    foreach row $rows {
        set y [row_y $row]
        rect m1 $head [expr {$y - 0.15}] $column [expr {$y + 0.15}]
        via1 $column $y
    }
    rect m2 [expr {$column - 0.15}] [row_y [lindex $rows 0]] [expr {$column + 0.15}] [row_y [lindex $rows 1]]
}

# Substrate ring round the resistors, one more strip under the tree. The ring stays 1 um
# off the poly so that the resistor pSD, which is copied to nSD, never reaches a tap.
set ring_in 1.0
set ring_w 0.6
set ring_left [expr {-$ring_in - $ring_w}]
set ring_right [expr {$row_right + $ring_in + $ring_w}]
set ring_top [expr {$stack_y + 15 * $stack_pitch + $long_w + $ring_in + $ring_w}]
set ring_bottom [expr {-0.43 - $ring_in - $ring_w}]
set level_pitch 3.2
set level_top [expr {$ring_bottom - 0.5 - 1.4}]
set strip_top [expr {$level_top - 4 * $level_pitch - 1.4 - 0.5}]
set strip_bottom [expr {$strip_top - $ring_w}]
set cell_bottom [expr {$strip_bottom - 0.5}]

ptap $ring_left [expr {$ring_top - $ring_w}] $ring_right $ring_top
ptap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_w}]
ptap $ring_left $ring_bottom [expr {$ring_left + $ring_w}] $ring_top
ptap [expr {$ring_right - $ring_w}] $strip_bottom $ring_right $ring_top
ptap $ring_left $strip_bottom $ring_right $strip_top

# Dummy heads and the VSS end of XRB0
foreach y [list $top_head $bottom_head] {
    rect m1 [expr {$ring_left + $ring_w}] [expr {$y - 0.145}] 0.1 [expr {$y + 0.145}]
    rect m1 [expr {($slots - 1) * $pitch + $unit_w - 0.1}] [expr {$y - 0.145}] [expr {$ring_right - $ring_w}] [expr {$y + 0.145}]
}
set y [row_y 14]
rect m1 [expr {$ring_left + $ring_w}] [expr {$y - 0.15}] $head_left [expr {$y + 0.15}]

# VBG leaves on Metal2 over the ring
set y [row_y 15]
rect m1 $head_right [expr {$y - 0.15}] [expr {$outer_right + 0.8}] [expr {$y + 0.15}]
via1 [expr {$outer_right + 0.65}] $y
pin VBG 3 m2 [expr {$outer_right + 0.5}] [expr {$y - 0.15}] $ring_right [expr {$y + 0.15}]

# Tap lines, all the same length from the top heads to the tree
set jog [expr {$level_top + 1.25}]
for {set j 0} {$j < 32} {incr j} {
    set top [expr {$top_head + 0.15}]
    if {$j == 0} {set top [expr {[row_y 0] + 0.15}]}
    if {$j == 31} {set top [expr {[row_y 1] + 0.15}]}
    rect m2 [expr {[gap $j] - 0.15}] [expr {$jog - 0.15}] [expr {[gap $j] + 0.15}] $top
}

# String ends t0 and t31 meet XRB7 and XRT0
set y [row_y 0]
rect m1 $head_left [expr {$y - 0.15}] [gap 0] [expr {$y + 0.15}]
via1 [gap 0] $y
set y [row_y 1]
rect m1 [gap 31] [expr {$y - 0.15}] $head_right [expr {$y + 0.15}]
via1 [gap 31] $y

# Switch tree, one row per level, each pair centred between its two inputs
set inputs {}
for {set j 0} {$j < 32} {incr j} {lappend inputs [gap $j]}
for {set level 0} {$level < 5} {incr level} {
    set y0 [expr {$level_top - $level * $level_pitch}]
    set jog [expr {$y0 + 1.25}]
    set outputs {}
    foreach {left right} $inputs {
        set cx [expr {($left + $right) / 2.0}]
        switch_pair $cx $y0
        foreach input [list $left $right] drain [list [expr {$cx - 0.88}] [expr {$cx + 0.88}]] {
            rect m2 [expr {$input - 0.15}] [expr {$jog - 0.15}] [expr {$drain + 0.15}] [expr {$jog + 0.15}]
            rect m2 [expr {$drain - 0.15}] $y0 [expr {$drain + 0.15}] [expr {$jog + 0.15}]
            via1 $drain $y0
        }
        via1 $cx $y0
        set bottom [expr {$level < 4 ? $y0 - $level_pitch + 1.1 : $cell_bottom}]
        rect m2 [expr {$cx - 0.15}] $bottom [expr {$cx + 0.15}] $y0
        lappend outputs $cx
    }
    set rail_right [expr {[lindex $outputs end] + 1.2}]
    pin CB$level [expr {9 + $level}] m1 $ring_left [expr {$y0 + 1.1}] $rail_right [expr {$y0 + 1.4}]
    pin C$level [expr {4 + $level}] m1 $ring_left [expr {$y0 - 1.4}] $rail_right [expr {$y0 - 1.1}]
    set inputs $outputs
}

# Remaining ports
set vref [lindex $inputs 0]
pin VREF 14 m2 [expr {$vref - 0.15}] $cell_bottom [expr {$vref + 0.15}] [expr {$cell_bottom + 0.3}]
pin VSS 2 m1 $ring_left $strip_bottom [expr {$ring_left + $ring_w}] $strip_top

# No device uses AVDD33 here, so it is a bare Metal2 pad over the ring corner
pin AVDD33 1 m2 $ring_left [expr {$ring_top - $ring_w}] [expr {$ring_left + $ring_w}] $ring_top

save trim_ladder
gds write trim_ladder.gds
puts [exec $::env(PYTHON_EXE) $root/layout/resistor_layers.py trim_ladder.gds --kind rhigh]

quit -noprompt
