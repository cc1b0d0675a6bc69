# Comparator layout for IHP SG13G2, drawn with the kit's Magic device generator.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl

set out build/layout
file mkdir $out

# Drawing helpers, all in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vias are painted after all wires, because a metal painted over a cut can replace it.
set vias {}

proc via1 {x y} {
    lappend ::vias [list via1 $x $y]
}

# A metal3 pad lies along the metal3 wire: h for a track, v for a riser
proc via2 {x y {direction h}} {
    lappend ::vias [list via2 $x $y $direction]
}

# A stack has no metal2 wire, so its metal2 pad is stretched to the minimum area.
proc stack {x y {direction h}} {
    via1 $x $y
    via2 $x $y $direction
    lappend ::vias [list m2 $x $y]
}

proc paint_vias {} {
    foreach via $::vias {
        lassign $via cut x y direction
        if {$cut eq "m2"} {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]
        } elseif {$cut eq "via1"} {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            if {$direction eq "v"} {
                rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            } else {
                rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
            }
        }
    }
    foreach via $::vias {
        lassign $via cut x y
        if {$cut eq "m2"} continue
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set ::vias {}
}

# Straight wire between two centre points, 0.2 um wide, with square ends
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {min($y1, $y2) - 0.1}] \
        [expr {max($x1, $x2) + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

# Tap strip: diffusion and metal 0.3 um wide, contact inset by 0.07 um
proc tap {diffusion contact x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Device cells

proc device {name type w l nf topc botc {conn 0}} {
    load comparator_$name
    box 0 0 0 0
    sg13g2::sg13_hv_${type}_draw [dict merge [sg13g2::sg13_hv_${type}_defaults] \
        [list w $w l $l nf $nf topc $topc botc $botc conn_gates $conn \
             guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    # With a gate contact on one side only, the generator centres the cell, not the diffusion.
    set ::cell($name) [list $w $l $nf [expr {0.095 * ($topc - $botc)}]]
}

device pair_lo pmos 10 5 2 1 0
device pair_hi pmos 10 5 2 0 1
device mirror nmos 1 20 4 1 0 1
device keep pmos 0.5 80 1 1 0
device tailsrc pmos 4 4 4 0 1 1
device foot nmos 5 1 2 1 0 1
device gain nmos 2 2 1 1 0
device nb nmos 0.5 2 1 1 0
device pb pmos 1 2 1 0 1
device n2 nmos 0.5 0.5 2 1 0
device p2 pmos 1 0.5 2 0 1
device ksw pmos 0.5 0.5 1 0 1

# Place a device by the centre of its diffusion
proc place {instance name x y} {
    lassign $::cell($name) w l nf shift
    box 0 0 0 0
    getcell comparator_$name child 0 0 parent [um $x] [um [expr {$y + $shift}]]
    set ::inst($instance) [list $x $y $w $l $nf]
}

# Source and drain column j, gate k, and the y of bar ends and gate contacts
proc col {instance j} {
    lassign $::inst($instance) x y w l nf
    return [expr {$x + ($j - $nf / 2.0) * ($l + 0.38)}]
}

proc gate {instance k} {
    lassign $::inst($instance) x y w l nf
    return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}]
}

proc bar_top {instance} {
    lassign $::inst($instance) x y w
    return [expr {$y + $w / 2.0 - 0.07}]
}

proc bar_bottom {instance} {
    lassign $::inst($instance) x y w
    return [expr {$y - $w / 2.0 + 0.07}]
}

proc pad_top {instance} {
    lassign $::inst($instance) x y w
    return [expr {$y + $w / 2.0 + 0.22}]
}

proc pad_bottom {instance} {
    lassign $::inst($instance) x y w
    return [expr {$y - $w / 2.0 - 0.22}]
}

# Stretch a source or drain bar up or down to a rail
proc bar_up {instance j y} {
    set x [col $instance $j]
    rect m1 [expr {$x - 0.13}] [bar_top $instance] [expr {$x + 0.13}] $y
}

proc bar_down {instance j y} {
    set x [col $instance $j]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [bar_bottom $instance]
}

# Input quad
# XMIN1 (A, gate in) and XMIN2 (B, gate VREF) are split into two 10u halves.
# The lower row is A B and the upper row B A, with the shared tail diffusion in
# the middle of each row. Drawn upright here and turned by 90 degrees in the cell.
load comparator_quad
place lower pair_lo 0 -5.7
place upper pair_hi 0 5.7

# The rows carry their own pSD, 0.4 um past the gates, so the ring ends stay 0.45 um away.
rect nwell -6.66 -12.07 6.66 12.07
tap hvnsd hvnsc -6.04 -11.45 6.04 -11.15
tap hvnsd hvnsc -6.04 11.15 6.04 11.45
tap hvnsd hvnsc -6.04 -11.45 -5.74 11.45
tap hvnsd hvnsc 5.74 -11.45 6.04 11.45

# tail to the tap ring
bar_down lower 1 -11.15
bar_up upper 1 11.15

# mirror drains, A, around the left side on metal2
via1 -5.38 -10.45
via1 5.38 10.45
wire m2 -5.38 -10.45 -5.38 -11.7
wire m2 -5.38 -11.7 -7.2 -11.7
wire m2 -7.2 -11.7 -7.2 11.7
wire m2 -7.2 11.7 5.38 11.7
wire m2 5.38 11.7 5.38 10.45

# stage1 drains, B, around the right side on metal3
stack -5.38 10.45
stack 5.38 -10.45
wire m3 -5.38 10.45 -5.38 12.1
wire m3 -5.38 12.1 7.5 12.1
wire m3 7.5 12.1 7.5 -12.1
wire m3 7.5 -12.1 5.38 -12.1
wire m3 5.38 -12.1 5.38 -10.45

# gate A (in) crosses the gap on metal1 and leaves on metal2
set pad [expr {-5.7 + 5.22}]
wire m1 -2.69 $pad -2.69 0
wire m1 -2.69 0 4.4 0
wire m1 2.69 0 2.69 [expr {-$pad}]
via1 4.4 0
wire m2 4.4 0 7.8 0

# gate B (VREF) crosses on metal2 and leaves on metal3
via1 2.69 $pad
via1 -2.69 [expr {-$pad}]
wire m2 2.69 $pad 2.69 0
wire m2 -4.4 0 2.69 0
wire m2 -2.69 0 -2.69 [expr {-$pad}]
via2 -4.4 0
wire m3 -7.8 0 -4.4 0
paint_vias

# Top cell
load comparator
set quad_x 12.3
set quad_y 9.23

# PMOS tops, the AVDD33 strip and KEEP, each 0.43 um clear of the next one's pSD
set p_top 17.9
set strip_bottom [expr {$p_top + 0.43}]
set strip_top [expr {$strip_bottom + 0.3}]
set keep_y [expr {$strip_top + 0.43 + 0.25}]
box 0 0 0 0
getcell comparator_quad 90 child 0 0 parent [um $quad_x] [um $quad_y]

place mirror mirror 41.81 1.25
place keep keep 41.81 $keep_y
place tailsrc tailsrc 35.91 15.9
place sw n2 26.63 3.65
place gain gain 30.34 4.4
place foot foot 33.73 5.9
place nb nb 47.0 11.55
place pb pb 47.0 17.4
set logic {nor 51.5 nand 55.0 inv 58.5}
foreach {name x} $logic {
    place n_$name n2 $x 11.55
    place p_$name p2 $x 17.4
}
place ksw ksw 62.5 17.65

# Wells
set well_top [expr {$keep_y + 0.25 + 0.62}]
rect nwell 0.28 [expr {$strip_bottom - 0.62}] 83.32 $well_top
rect nwell 26.2 13.0 83.32 $well_top

# VSS: bottom strip, strip under the small devices, and the KEEP gate on the left edge
tap hvpsd hvpsc 0.5 0.0 83.1 0.3
rect m1 0.3 0.0 83.3 0.4
tap hvpsd hvpsc 25.4 2.5 83.1 2.8
rect m1 25.2 2.45 83.3 2.85
rect m1 83.0 0.4 83.3 2.45
set y [pad_top keep]
rect m1 0.3 0.0 0.5 [expr {$y + 0.08}]
rect m1 0.3 [expr {$y - 0.08}] 1.9 [expr {$y + 0.08}]
bar_down mirror 1 0.4
bar_down mirror 3 0.4
bar_down foot 1 2.85
rect m1 45.0 10.5 59.8 10.8
rect m1 45.0 2.85 45.3 10.8
bar_down nb 0 10.8
foreach {j name} {0 nor 2 nor 0 nand 2 nand 1 inv} {
    bar_down n_$name $j 10.8
}

# AVDD33: ntap strip under KEEP
tap hvnsd hvnsc 0.9 $strip_bottom 82.7 $strip_top
bar_down keep 0 $strip_top
foreach {instance j} {tailsrc 1 tailsrc 3 pb 0 p_nor 0 p_nand 0 p_inv 1} {
    bar_up $instance $j $strip_bottom
}

# mirror: diode tie at both ends, then up to the quad
foreach j {0 4} {
    set x [col mirror $j]
    rect m1 [expr {$x - 0.13}] [bar_top mirror] [expr {$x + 0.13}] [expr {[pad_top mirror] + 0.08}]
}
set mirror_x [expr {$quad_x + 11.7}]
via1 $mirror_x [pad_top mirror]
wire m2 $mirror_x [pad_top mirror] $mirror_x [expr {$quad_y - 5.48}]

# stage1: quad to the centre of the mirror and to the gain gate, on metal3
set stage1_y [expr {$quad_y - 7.5}]
set x [col mirror 2]
wire m3 [expr {$quad_x + 12.1}] $stage1_y $x $stage1_y
wire m3 $x $stage1_y $x 1.25
stack $x 1.25 v
set x [gate gain 0]
wire m3 $x $stage1_y $x [pad_top gain]
stack $x [pad_top gain] v

# in: quad to the tap switches
set x [col sw 1]
wire m2 $quad_x [expr {$quad_y - 7.8}] $quad_x 1.2
wire m2 $quad_x 1.2 $x 1.2
wire m2 $x 1.2 $x 3.65
via1 $x 3.65

# VREF up to the top edge
wire m3 $quad_x [expr {$quad_y + 7.8}] $quad_x 19.8

# tail: quad ring to both tail drains
rect m1 [expr {$quad_x + 11.15}] [expr {$quad_y + 5.74}] [expr {[col tailsrc 0] + 0.13}] [expr {$quad_y + 6.04}]
via1 [col tailsrc 0] 17.4
via1 [col tailsrc 4] 17.4
wire m2 [col tailsrc 0] 17.4 [col tailsrc 4] 17.4

# gain_source
set y 4.0
foreach {instance j} {gain 1 foot 0 foot 2} {
    via1 [col $instance $j] $y
}
wire m2 [col gain 1] $y [col foot 2] $y

# Logic gates: metal1 from each NMOS gate up to its PMOS gate
foreach instance {nb n_nor n_nand n_inv} {
    lassign $::inst($instance) x y w l nf
    for {set k 0} {$k < $nf} {incr k} {
        set x [gate $instance $k]
        rect m1 [expr {$x - 0.15}] [pad_top $instance] [expr {$x + 0.15}] [pad_bottom p_nor]
    }
}

# Metal3 tracks between the logic rows
set track(hold_b) 12.5
set track(sel_rise) 12.92
set track(sel_fall) 13.34
set track(rise_wanted) 13.76
set track(stage2) 14.6
set track(out) 15.02
set track(hold) 15.44

# Drain to drain on metal2, with a via to the net's track
proc drain_pair {net lower j upper k} {
    set x1 [col $lower $j]
    set x2 [col $upper $k]
    set y $::track($net)
    via1 $x1 11.55
    via1 $x2 17.4
    wire m2 $x1 11.55 $x1 $y
    wire m2 $x2 17.4 $x2 $y
    via2 $x1 $y
    if {$x1 != $x2} {
        via2 $x2 $y
    }
}

# stage2
set y $track(stage2)
set x [col gain 0]
via1 $x 4.4
wire m2 $x 4.4 $x $y
via2 $x $y
stack [col tailsrc 2] $y
stack [gate nb 0] $y
set x [col ksw 0]
wire m3 [col gain 0] $y $x $y
wire m3 $x $y $x 17.65
stack $x 17.65 v

# OUT
drain_pair out nb 1 pb 1
wire m3 [col nb 1] $track(out) [gate n_nor 1] $track(out)
stack [gate n_nor 1] $track(out)

# rise_wanted
drain_pair rise_wanted n_nor 1 p_nor 2
wire m3 [col n_nor 1] $track(rise_wanted) [gate n_nand 1] $track(rise_wanted)
stack [gate n_nand 1] $track(rise_wanted)

# sel_fall, also to XMSF
drain_pair sel_fall n_nand 1 p_nand 2
set x [gate sw 0]
wire m3 $x $track(sel_fall) [gate n_inv 0] $track(sel_fall)
stack [gate n_inv 0] $track(sel_fall)
rect m1 [expr {$x - 0.13}] [pad_top sw] [expr {$x + 0.13}] 4.6
via1 $x 4.45
wire m2 $x 4.45 $x $track(sel_fall)
via2 $x $track(sel_fall)

# sel_rise, also to XMSR
drain_pair sel_rise n_inv 0 p_inv 0
set x [gate sw 1]
wire m3 $x $track(sel_rise) [col n_inv 0] $track(sel_rise)
rect m1 [expr {$x - 0.13}] [pad_top sw] [expr {$x + 0.13}] 4.6
via1 $x 4.45
wire m2 $x 4.45 $x $track(sel_rise)
via2 $x $track(sel_rise)

# hold_b to the KSW gate
drain_pair hold_b n_inv 2 p_inv 2
set x [gate ksw 0]
wire m3 [col n_inv 2] $track(hold_b) $x $track(hold_b)
rect m1 [expr {$x - 0.15}] [expr {$track(hold_b) - 0.15}] [expr {$x + 0.15}] [pad_bottom ksw]
stack $x $track(hold_b)

# HOLD
set y $track(hold)
stack [gate n_nand 0] $y
stack [gate n_inv 1] $y
wire m3 [gate n_nand 0] $y [gate n_inv 1] $y

# keep_mid: right end of KEEP to KSW
set x [col keep 1]
via1 $x $keep_y
via1 [col ksw 1] 17.65
wire m2 $x $keep_y $x 17.65
wire m2 [col ksw 1] 17.65 $x 17.65

paint_vias

# Ports, labelled on top-cell metal
rect m1 [expr {[col sw 0] - 0.13}] [bar_bottom sw] [expr {[col sw 0] + 0.13}] [bar_top sw]
rect m1 [expr {[col sw 2] - 0.13}] [bar_bottom sw] [expr {[col sw 2] + 0.13}] [bar_top sw]
rect m1 [gate foot 0] [expr {[pad_top foot] - 0.08}] [gate foot 1] [expr {[pad_top foot] + 0.08}]
rect m1 [gate tailsrc 1] [expr {[pad_bottom tailsrc] - 0.08}] [gate tailsrc 2] [expr {[pad_bottom tailsrc] + 0.08}]
pin AVDD33 m1 41.8 [expr {$strip_bottom + 0.15}]
pin VSS m1 41.8 0.25
pin VBP m1 [col tailsrc 2] [pad_bottom tailsrc]
pin VBN m1 [col foot 1] [pad_top foot]
pin INF m1 [col sw 0] [lindex $::inst(sw) 1]
pin INR m1 [col sw 2] [lindex $::inst(sw) 1]
pin VREF m3 $quad_x 19.7
pin TM33 m1 [gate n_nor 0] 14.0
pin HOLD m3 [expr {([gate n_nand 0] + [gate n_inv 1]) / 2.0}] $track(hold)
pin OUT m2 [col nb 1] 14.0

select top cell
puts "comparator size: [box width] x [box height]"
gds write $out/comparator.gds
quit -noprompt
