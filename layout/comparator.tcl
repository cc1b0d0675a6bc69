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
device mirror_lo nmos 1 20 2 1 0 1
device mirror_hi nmos 1 20 2 0 1 1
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

# mirror drains, A, around the right side on metal2
via1 -5.38 -10.45
via1 5.38 10.45
wire m2 -5.38 -10.45 -5.38 -11.7
wire m2 -5.38 -11.7 6.3 -11.7
wire m2 6.3 -11.7 6.3 11.7
wire m2 6.3 11.7 5.38 11.7
wire m2 5.38 11.7 5.38 10.45

# stage1 drains, B, around the left side on metal3
stack -5.38 10.45
stack 5.38 -10.45
wire m3 -5.38 10.45 -5.38 12.1
wire m3 -5.38 12.1 -6.3 12.1
wire m3 -6.3 12.1 -6.3 -12.1
wire m3 -6.3 -12.1 5.38 -12.1
wire m3 5.38 -12.1 5.38 -10.45

# gate A (in) crosses the gap on metal1 and leaves past the upper row on metal2
set pad [expr {-5.7 + 5.22}]
wire m1 -2.69 $pad -2.69 0
wire m1 -2.69 0 4.4 0
wire m1 2.69 0 2.69 [expr {-$pad}]
via1 4.4 0
wire m2 4.4 0 4.4 12.5

# gate B (VREF) crosses on metal2 and leaves to the left
via1 2.69 $pad
via1 -2.69 [expr {-$pad}]
wire m2 2.69 $pad 2.69 0
wire m2 -7.8 0 2.69 0
wire m2 -2.69 0 -2.69 [expr {-$pad}]
paint_vias

# Top cell
load comparator
set quad_x 12.3
set quad_y 6.66
box 0 0 0 0
getcell comparator_quad 90 child 0 0 parent [um $quad_x] [um $quad_y]

# Each PMOS grows pSD 0.4 um past its gate, so the AVDD33 strip and KEEP keep 0.43 um
# clear of the next one's pSD. The AVDD33 well starts 1.8 um above the quad's own well.
set strip_bottom [expr {$quad_y + 6.66 + 1.8 + 0.62}]
set strip_top [expr {$strip_bottom + 0.3}]
set p_top [expr {$strip_bottom - 0.43}]
set keep_y [expr {$strip_top + 0.43 + 0.25}]
set well_top [expr {$keep_y + 0.25 + 0.62}]

# NMOS bottoms 0.4 um over the pSD of the VSS strip, logic NMOS just under the well
set n_bottom 1.1
set well_bottom [expr {$p_top - 4 - 0.71}]
set logic_n [expr {$well_bottom - 0.7 - 0.25}]

place keep keep 41.81 $keep_y
place tailsrc tailsrc 35.91 [expr {$p_top - 2}]
place sw n2 26.63 [expr {$n_bottom + 0.25}]
place gain gain 30.34 [expr {$n_bottom + 1}]
place foot foot 33.73 [expr {$n_bottom + 2.5}]
place mirror_lo mirror_lo 59.5 [expr {$n_bottom + 0.5}]
place mirror_hi mirror_hi 59.5 [expr {$n_bottom + 0.5 + 1.92}]
place nb nb 47.0 $logic_n
place pb pb 47.0 [expr {$p_top - 0.5}]
set logic {nor 51.5 nand 55.0 inv 58.5}
foreach {name x} $logic {
    place n_$name n2 $x $logic_n
    place p_$name p2 $x [expr {$p_top - 0.5}]
}
place ksw ksw 62.5 [expr {$p_top - 0.25}]
set n_row [lindex $::inst(nb) 1]
set p_row [lindex $::inst(pb) 1]

# Wells
rect nwell 0.28 [expr {$strip_bottom - 0.62}] 83.32 $well_top
rect nwell 26.2 $well_bottom 83.32 $well_top

# VSS: strip along the bottom, a rail under the logic, and the KEEP gate down the right edge
tap hvpsd hvpsc 25.4 0.27 83.1 0.57
rect m1 25.2 0.25 83.3 0.6
set rail [expr {$logic_n - 0.25 - 0.62}]
rect m1 36.5 [expr {$rail - 0.3}] 59.8 $rail
rect m1 36.5 0.6 36.8 $rail
set y [pad_top keep]
rect m1 83.0 0.6 83.3 [expr {$y + 0.08}]
rect m1 81.7 [expr {$y - 0.08}] 83.3 [expr {$y + 0.08}]
bar_down foot 1 0.6
bar_down mirror_lo 1 0.6
bar_up mirror_hi 1 [expr {$rail - 0.3}]
bar_down nb 0 $rail
foreach {j name} {0 nor 2 nor 0 nand 2 nand 1 inv} {
    bar_down n_$name $j $rail
}

# AVDD33: ntap strip under KEEP
tap hvnsd hvnsc 0.9 $strip_bottom 82.7 $strip_top
bar_down keep 0 $strip_top
foreach {instance j} {tailsrc 1 tailsrc 3 pb 0 p_nor 0 p_nand 0 p_inv 1} {
    bar_up $instance $j $strip_bottom
}

# Mirror, 2 x 2 common centroid: XMLD1 (A) at lower left and upper right, XMLD2 (B)
# at upper left and lower right, sources in the middle. Both gate straps face the
# gap between the rows and are joined there, and the A drains tie to them.
set x1 [col mirror_lo 0]
set x2 [col mirror_lo 2]
set y1 [expr {[pad_top mirror_lo] - 0.08}]
set y2 [expr {[pad_bottom mirror_hi] + 0.08}]
rect m1 [expr {$x1 - 0.13}] $y1 [expr {$x2 + 0.13}] $y2
rect m1 [expr {$x1 - 0.13}] [bar_top mirror_lo] [expr {$x1 + 0.13}] $y2
rect m1 [expr {$x2 - 0.13}] $y1 [expr {$x2 + 0.13}] [bar_bottom mirror_hi]

# mirror: quad to the joined straps, along the bottom on metal2
set y [expr {$quad_y - 6.3}]
set x [expr {$x1 + 0.9}]
set strap [expr {([pad_top mirror_lo] + [pad_bottom mirror_hi]) / 2.0}]
wire m2 [expr {$quad_x + 11.7}] $y $x $y
wire m2 $x $y $x $strap
via1 $x $strap

# stage1: quad to the gain gate and the B drains, on metal3
set x [expr {$quad_x + 12.1}]
set y [lindex $::inst(mirror_hi) 1]
wire m3 $x [expr {$quad_y + 5.38}] $x $y
wire m3 $x $y $x2 $y
stack $x1 $y
wire m3 $x2 $y $x2 [lindex $::inst(mirror_lo) 1]
stack $x2 [lindex $::inst(mirror_lo) 1] v
set x [gate gain 0]
wire m3 $x $y $x [pad_top gain]
stack $x [pad_top gain] v

# in: quad to the tap switches, over the XMSF gate wire on metal3
set x [col sw 1]
set y [expr {$quad_y - 4.4}]
wire m2 [expr {$quad_x + 12.5}] $y 25.6 $y
via2 25.6 $y
wire m3 25.6 $y $x $y
wire m3 $x $y $x [lindex $::inst(sw) 1]
stack $x [lindex $::inst(sw) 1] v

# VREF up to the top edge
wire m2 $quad_x [expr {$quad_y + 7.8}] $quad_x [expr {$well_top - 0.2}]

# tail: quad ring to both tail drains
rect m1 [expr {$quad_x + 11.15}] [expr {$quad_y + 5.74}] [expr {[col tailsrc 0] + 0.13}] [expr {$quad_y + 6.04}]
set y [expr {$p_top - 0.5}]
via1 [col tailsrc 0] $y
via1 [col tailsrc 4] $y
wire m2 [col tailsrc 0] $y [col tailsrc 4] $y

# gain_source
set y [expr {$n_bottom + 0.6}]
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
set y [expr {[pad_top nb] + 0.58}]
foreach net {hold_b sel_rise sel_fall rise_wanted stage2 out hold} {
    set track($net) $y
    set y [expr {$y + 0.42}]
}

# Drain to drain on metal2, with a via to the net's track
proc drain_pair {net lower j upper k} {
    set x1 [col $lower $j]
    set x2 [col $upper $k]
    set y1 $::n_row
    set y2 $::p_row
    set y $::track($net)
    via1 $x1 $y1
    via1 $x2 $y2
    wire m2 $x1 $y1 $x1 $y
    wire m2 $x2 $y2 $x2 $y
    via2 $x1 $y
    if {$x1 != $x2} {
        via2 $x2 $y
    }
}

# stage2
set y $track(stage2)
set x [col gain 0]
set ksw_y [lindex $::inst(ksw) 1]
via1 $x [lindex $::inst(gain) 1]
wire m2 $x [lindex $::inst(gain) 1] $x $y
via2 $x $y
stack [col tailsrc 2] $y
stack [gate nb 0] $y
set x [col ksw 0]
wire m3 [col gain 0] $y $x $y
wire m3 $x $y $x $ksw_y
stack $x $ksw_y v

# OUT
drain_pair out nb 1 pb 1
wire m3 [col nb 1] $track(out) [gate n_nor 1] $track(out)
stack [gate n_nor 1] $track(out)

# rise_wanted
drain_pair rise_wanted n_nor 1 p_nor 2
wire m3 [col n_nor 1] $track(rise_wanted) [gate n_nand 1] $track(rise_wanted)
stack [gate n_nand 1] $track(rise_wanted)

# sel_fall, also to XMSF
set stub [expr {[pad_top sw] + 0.33}]
drain_pair sel_fall n_nand 1 p_nand 2
set x [gate sw 0]
wire m3 $x $track(sel_fall) [gate n_inv 0] $track(sel_fall)
stack [gate n_inv 0] $track(sel_fall)
rect m1 [expr {$x - 0.13}] [pad_top sw] [expr {$x + 0.13}] [expr {$stub + 0.15}]
via1 $x $stub
wire m2 $x $stub $x $track(sel_fall)
via2 $x $track(sel_fall)

# sel_rise, also to XMSR
drain_pair sel_rise n_inv 0 p_inv 0
set x [gate sw 1]
wire m3 $x $track(sel_rise) [col n_inv 0] $track(sel_rise)
rect m1 [expr {$x - 0.13}] [pad_top sw] [expr {$x + 0.13}] [expr {$stub + 0.15}]
via1 $x $stub
wire m2 $x $stub $x $track(sel_rise)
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
via1 [col ksw 1] $ksw_y
wire m2 $x $keep_y $x $ksw_y
wire m2 [col ksw 1] $ksw_y $x $ksw_y

paint_vias

# Ports, labelled on top-cell metal
set y [lindex $::inst(sw) 1]
rect m1 [expr {[col sw 0] - 0.13}] [bar_bottom sw] [expr {[col sw 0] + 0.13}] [bar_top sw]
rect m1 [expr {[col sw 2] - 0.13}] [bar_bottom sw] [expr {[col sw 2] + 0.13}] [bar_top sw]
rect m1 [gate foot 0] [expr {[pad_top foot] - 0.08}] [gate foot 1] [expr {[pad_top foot] + 0.08}]
rect m1 [gate tailsrc 1] [expr {[pad_bottom tailsrc] - 0.08}] [gate tailsrc 2] [expr {[pad_bottom tailsrc] + 0.08}]
pin AVDD33 m1 41.8 [expr {$strip_bottom + 0.15}]
pin VSS m1 41.8 0.42
pin VBP m1 [col tailsrc 2] [pad_bottom tailsrc]
pin VBN m1 [col foot 1] [pad_top foot]
pin INF m1 [col sw 0] $y
pin INR m1 [col sw 2] $y
pin VREF m2 $quad_x [expr {$well_top - 0.3}]
pin TM33 m1 [gate n_nor 0] $track(stage2)
pin HOLD m3 [expr {([gate n_nand 0] + [gate n_inv 1]) / 2.0}] $track(hold)
pin OUT m2 [col nb 1] $track(stage2)

select top cell
puts "comparator size: [box width] x [box height]"
gds write $out/comparator.gds
quit -noprompt
