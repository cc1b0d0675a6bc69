# bandgap layout, run from the repository root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bandgap.tcl

set out build/layout
file mkdir $out

# Drawing helpers (um)
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
proc via {type x y {h 0.15}} {
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
        if {$level > $from} {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        }
    }
}
proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0
}
# The generators centre the cell box, so a device with gate contacts on one
# side only has its diffusion 0.095 um off the origin. This puts it back on y.
proc place_centred {cell x y side} {
    place $cell $x [expr {$y - 0.095 * $side}]
}
# Tie with its contacts 0.12 um inside the diffusion
proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# The kit's npn13G2 is read as GDS because Magic's npn generator fails the deck.
gds readonly true
gds flatglob *CDNS*
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Device cells
proc device {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args guard 0]
}
set cell_load [device sg13_hv_pmos w 4 l 4 nf 14 topc 0 botc 1]
set cell_tail [device sg13_hv_pmos w 4 l 4 nf 4 topc 0 botc 1]
set cell_pair [device sg13_hv_pmos w 15 l 4 nf 8 topc 1 botc 1]
set cell_pu   [device sg13_hv_pmos w 0.3 l 20 nf 1 topc 1 botc 0]
set cell_pre  [device sg13_hv_pmos w 1 l 0.5 nf 1 topc 1 botc 0]
set cell_mirr [device sg13_hv_nmos w 1.5 l 24 nf 4 topc 1 botc 0]
set cell_out  [device sg13_hv_nmos w 4 l 8 nf 1 topc 1 botc 0]
set cell_sd   [device sg13_hv_nmos w 0.3 l 8 nf 1 topc 1 botc 0]
set cell_su   [device sg13_hv_nmos w 1 l 1 nf 1 topc 1 botc 0]
set cell_pd   [device sg13_hv_nmos w 1 l 0.5 nf 1 topc 1 botc 0]
set cell_r    [device rppd w 0.5 l 53 bar 0]
set cell_rp   [device rppd w 0.5 l 53.6 bar 0]
set cell_cap  [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7]

cellname create bandgap
load bandgap

# ---------------------------------------------------------------------------
# npn array
# ---------------------------------------------------------------------------

# Neighbouring units share their substrate rings, so the pitch is the
# ring-to-ring distance of the kit cell.
proc cx {i} { expr {4.0 + 5.8 * $i} }
proc cy {j} { expr {4.0 + 6.21 * $j} }
set array_left  [expr {[cx 0] - 3.15}]
set array_right [expr {[cx 10] + 3.15}]
set array_bottom [expr {[cy 0] - 3.13}]
set array_top   [expr {[cy 9] + 3.58}]

# A units, symmetric about both axes of the 9 x 8 active block
set a_units {1 1  7 1  1 6  7 6  3 3  5 3  3 4  5 4}
foreach {a b} $a_units { set is_a([expr {$a + 1}],[expr {$b + 1}]) 1 }

set na_trunk 65.95
set nq_trunk 66.95

for {set i 0} {$i <= 10} {incr i} {
    for {set j 0} {$j <= 9} {incr j} {
        set x [cx $i]
        set y [cy $j]
        place npn13G2 $x $y

        # base to collector
        rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x - 0.62}] [expr {$y + 1.25}]
        rect metal1 [expr {$x + 0.62}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]

        # emitter to the VSS column
        rect via2 [expr {$x - 0.4}] [expr {$y - 0.55}] [expr {$x + 0.4}] [expr {$y + 0.55}]

        set dummy [expr {$i == 0 || $i == 10 || $j == 0 || $j == 9}]
        if {$dummy} {
            rect metal1 [expr {$x - 0.2}] [expr {$y + 1.0}] [expr {$x + 0.2}] [expr {$y + 3.3}]
        } elseif {[info exists is_a($i,$j)]} {
            rect metal1 [expr {$x - 0.2}] [expr {$y + 1.0}] [expr {$x + 0.2}] [expr {$y + 1.95}]
            via via1 $x [expr {$y + 1.75}]
        } else {
            rect metal1 [expr {$x - 0.2}] [expr {$y + 1.0}] [expr {$x + 0.2}] [expr {$y + 2.6}]
            via via1 $x [expr {$y + 2.4}]
        }
    }
}

# na and nq buses above every row but the top one
for {set j 0} {$j <= 8} {incr j} {
    set y [cy $j]
    rect metal2 $array_left [expr {$y + 1.55}] [expr {$na_trunk + 0.15}] [expr {$y + 1.95}]
    via via2 $na_trunk [expr {$y + 1.75}]
    rect metal2 $array_left [expr {$y + 2.2}] [expr {$nq_trunk + 0.15}] [expr {$y + 2.6}]
    via via2 $nq_trunk [expr {$y + 2.4}]
}

# Ring contacts, tied to the emitter columns at every crossing
for {set k 0} {$k <= 10} {incr k} {
    set y0 [expr {$array_bottom + 6.21 * $k}]
    rect psd $array_left $y0 $array_right [expr {$y0 + 0.5}]
    rect metal1 $array_left $y0 $array_right [expr {$y0 + 0.5}]
    rect psc [expr {$array_left + 0.1}] [expr {$y0 + 0.1}] [expr {$array_right - 0.1}] [expr {$y0 + 0.4}]
    for {set i 0} {$i <= 10} {incr i} {
        set x [cx $i]
        set y [expr {$y0 + 0.25}]
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        stack $x $y 1 3
    }
}
for {set i 0} {$i <= 10} {incr i} {
    rect metal3 [expr {[cx $i] - 0.5}] $array_bottom [expr {[cx $i] + 0.5}] $array_top
}

# ---------------------------------------------------------------------------
# rppd row: dummy, RP0, 8 x ABBA, RP1, dummy
# ---------------------------------------------------------------------------

proc rx {p} { expr {68.6 + 0.9 * $p} }
set ry 31.12
set kind(0) D
set kind(1) P
set kind(34) P
set kind(35) D
set a_pos {}
set b_pos {}
for {set p 2} {$p <= 33} {incr p} {
    set r [expr {($p - 2) % 4}]
    if {$r == 0 || $r == 3} {
        set kind($p) A
        lappend a_pos $p
    } else {
        set kind($p) B
        lappend b_pos $p
    }
}
for {set p 0} {$p <= 35} {incr p} {
    if {$kind($p) eq "P"} {
        place $cell_rp [rx $p] $ry
        set head($p) 27.04
    } else {
        place $cell_r [rx $p] $ry
        set head($p) 26.74
    }
    foreach y [list [expr {$ry + $head($p)}] [expr {$ry - $head($p)}]] {
        rect metal2 [expr {[rx $p] - 0.18}] [expr {$y - 0.25}] [expr {[rx $p] + 0.18}] [expr {$y + 0.25}]
    }
}

# Head centres
proc top_y {p} { global ry head; expr {$ry + $head($p)} }
proc bot_y {p} { global ry head; expr {$ry - $head($p)} }

set track(top,A) [expr {$ry + 27.9}]
set track(top,B) [expr {$ry + 28.5}]
set track(top,N) [expr {$ry + 29.1}]
set track(bot,A) [expr {$ry - 27.9}]
set track(bot,B) [expr {$ry - 28.5}]
set track(bot,P) [expr {$ry - 29.1}]

# Metal1 riser from a head to a Metal2 track
proc riser {p end track_y} {
    set x [rx $p]
    if {$end eq "top"} {
        set y0 [expr {[top_y $p] - 0.1}]
    } else {
        set y0 [expr {[bot_y $p] + 0.1}]
    }
    vwire metal1 $x $y0 $track_y
    via via1 $x $track_y
}
proc link {p q end track_y} {
    riser $p $end $track_y
    riser $q $end $track_y
    hwire metal2 [rx $p] [rx $q] $track_y
}

# Series links alternate between the bottom and top ends
foreach group {A B} positions [list $a_pos $b_pos] {
    for {set k 0} {$k < 15} {incr k} {
        set p [lindex $positions $k]
        set q [lindex $positions [expr {$k + 1}]]
        if {$k % 2 == 0} {
            link $p $q bot $track(bot,$group)
        } else {
            link $p $q top $track(top,$group)
        }
    }
}
link 1 34 bot $track(bot,P)
link 1 32 top $track(top,N)

# VBG joins A0 and B0 at their top heads
rect metal1 [expr {[rx 2] - 0.23}] [expr {[top_y 2] - 0.145}] [expr {[rx 3] + 0.23}] [expr {[top_y 2] + 0.145}]
rect metal2 [expr {[rx 2] - 0.18}] [expr {[top_y 2] - 0.185}] [expr {[rx 3] + 0.18}] [expr {[top_y 2] + 0.185}]
set x_vbg [expr {[rx 2] + 0.45}]
via via2 $x_vbg [top_y 2]
foreach p {32 33 34} { via via2 [rx $p] [top_y $p] }

# Dummy heads to VSS through side rails
set vss_bus_y0 $array_bottom
rect metal1 $array_right $vss_bus_y0 101.0 [expr {$vss_bus_y0 + 0.5}]
foreach p {0 35} side {-1 1} {
    set x [rx $p]
    set rail [expr {$x + 0.75 * $side}]
    vwire metal1 $rail [expr {$vss_bus_y0 + 0.15}] [top_y $p]
    hwire metal1 $x $rail [top_y $p]
    vwire metal1 $x [expr {$vss_bus_y0 + 0.15}] [bot_y $p]
}

# ---------------------------------------------------------------------------
# na and nq between the array and the row
# ---------------------------------------------------------------------------

set y_nq 64.3
set y_na 64.9
vwire metal3 $na_trunk [expr {[cy 0] + 1.75}] $y_na
vwire metal3 $nq_trunk [expr {[cy 0] + 2.4}] $y_nq
hwire metal2 $nq_trunk [rx 34] $y_nq
hwire metal2 $na_trunk [rx 33] $y_na
via via2 $na_trunk $y_na
via via2 $nq_trunk $y_nq
vwire metal3 [rx 34] [top_y 34] $y_nq
via via2 [rx 34] $y_nq
via via2 [rx 33] $y_na

# ---------------------------------------------------------------------------
# Lower band: input pair, small NMOS, XMpu and XMpre
# ---------------------------------------------------------------------------

set yn 72.5
set column_bottom [expr {$yn - 0.4}]
set y_strap [expr {$yn + 1.5}]
set y_tail  71.3
set y_vss   70.7
set y_amp   70.1
set y_xd    69.5
set y_vbg   68.9
set y_start 68.3
set y_low   67.7

# Device column down to a Metal3 bus
proc drop {x y_from y_bus} {
    vwire metal2 $x $y_from $y_bus 0.2
    via via2 $x $y_bus
}
# Gate pad to a strap
proc raise {x y_from y_to} {
    vwire metal2 $x $y_from $y_to
}

# Input pair, fingers ABBAABBA: A is XMp1 (gate nb, drain xd), B is XMp2
# (gate na, drain AMP). Columns 0, 4 and 8 are xd, 2 and 6 AMP, the odd ones tail.
set xp 79.25
set yp 74.0
place $cell_pair $xp $yp
proc pair_column {k} { global xp; expr {$xp - 17.52 + 4.38 * $k} }
proc pair_gate {k} { global xp; expr {$xp - 15.33 + 4.38 * $k} }
foreach k {0 4 8} { via via2 [pair_column $k] $y_xd }
foreach k {2 6} { via via2 [pair_column $k] $y_amp }
foreach k {1 3 5 7} { via via2 [pair_column $k] $y_tail }
set y_na_gate 65.7
set y_nb_gate [expr {$yp + 8.3}]
foreach k {1 2 5 6} { raise [pair_gate $k] [expr {$yp - 7.72}] $y_na_gate }
foreach k {0 3 4 7} { raise [pair_gate $k] [expr {$yp + 7.72}] $y_nb_gate }
hwire metal2 [pair_gate 1] [rx 33] $y_na_gate
hwire metal2 [pair_gate 0] [rx 32] $y_nb_gate
vwire metal3 [rx 33] [top_y 33] $y_na_gate
via via2 [rx 33] $y_na_gate
vwire metal3 [rx 32] [top_y 32] $y_nb_gate
via via2 [rx 32] $y_nb_gate

# Pair well, tied on tail along its top edge so that every finger is within 20 um
# of the tie. The 1.5 um gap keeps the two ThickGateOx shapes apart.
rect nwell 60.96 65.88 97.54 84.62
tie hvnsd hvnsc 61.75 83.0 96.75 84.0
set x_tail 94.9
stack $x_tail 83.5 1 4
via via3 $x_tail $y_tail

# XMsu
set xu 59.2
place_centred $cell_su $xu $yn -1
drop [expr {$xu - 0.69}] $column_bottom $y_amp
drop [expr {$xu + 0.69}] $column_bottom $y_vss
raise $xu [expr {$yn + 0.72}] $y_strap
stack $xu $y_strap 2 4
vwire metal4 $xu $y_start $y_strap
via via3 $xu $y_start

# XMpd
set xd 56.3
place_centred $cell_pd $xd $yn -1
drop [expr {$xd - 0.44}] $column_bottom $y_vbg
drop [expr {$xd + 0.44}] $column_bottom $y_vss
raise $xd [expr {$yn + 0.72}] $y_strap
pin PD33 metal2 [expr {$xd - 0.15}] [expr {$y_strap - 0.15}] [expr {$xd + 0.15}] [expr {$y_strap + 0.15}]

# XMout
set xo 49.0
place_centred $cell_out $xo [expr {$yn - 1.0}] -1
set out_bottom [expr {$yn - 2.9}]
drop [expr {$xo - 4.19}] $out_bottom $y_vbg
drop [expr {$xo + 4.19}] $out_bottom $y_vss
set y_gate_strap [expr {$yn + 2.0}]
raise $xo [expr {$yn + 1.22}] $y_gate_strap
pin GATE metal2 [expr {$xo - 2.34}] [expr {$y_gate_strap - 0.15}] [expr {$xo + 2.34}] [expr {$y_gate_strap + 0.15}]

# XMsd, with extra Metal1 on its narrow columns for the area rule
set xs 38.0
place_centred $cell_sd $xs $yn -1
foreach dx {-4.19 4.19} {
    rect metal1 [expr {$xs + $dx - 0.15}] [expr {$yn - 0.5}] [expr {$xs + $dx + 0.15}] [expr {$yn + 0.1}]
}
drop [expr {$xs - 4.19}] $yn $y_start
drop [expr {$xs + 4.19}] $yn $y_vss
raise $xs [expr {$yn + 0.37}] $y_strap
stack $xs $y_strap 2 4
vwire metal4 $xs $y_vbg $y_strap
via via3 $xs $y_vbg

# XMpu and XMpre in their own AVDD33 well
set xpu 15.0
place_centred $cell_pu $xpu $yn -1
foreach dx {-10.19 10.19} {
    rect metal1 [expr {$xpu + $dx - 0.15}] [expr {$yn - 0.5}] [expr {$xpu + $dx + 0.15}] [expr {$yn + 0.1}]
}
drop [expr {$xpu - 10.19}] $yn $y_start
drop [expr {$xpu + 10.19}] $yn $y_low
set xpre 29.0
place_centred $cell_pre $xpre $yn -1
drop [expr {$xpre - 0.44}] $column_bottom $y_start
drop [expr {$xpre + 0.44}] $column_bottom $y_low
raise $xpre [expr {$yn + 0.72}] $y_strap
pin PDB33 metal2 [expr {$xpre - 0.15}] [expr {$y_strap - 0.15}] [expr {$xpre + 0.15}] [expr {$y_strap + 0.15}]
rect nwell 4.0 69.18 30.3 73.7
tie hvnsd hvnsc 6.0 69.8 25.34 70.8
vwire metal1 [expr {$xpu + 10.19}] 70.3 [expr {$yn - 0.3}]

# Lower band buses
set x_amp_link 58.0
hwire metal3 [expr {$xs + 4.19}] [cx 10] $y_vss
hwire metal3 $x_amp_link [pair_column 6] $y_amp
hwire metal3 [pair_column 0] [pair_column 8] $y_xd
hwire metal3 $xs $x_vbg $y_vbg
hwire metal3 [expr {$xpu - 10.19}] $xu $y_start
hwire metal3 2.8 [expr {$xpre + 0.44}] $y_low
hwire metal3 [pair_column 1] $x_tail $y_tail
vwire metal3 $x_vbg [top_y 2] $y_vbg

# VSS from the array columns up to the lower bus
foreach i {7 8 9 10} {
    set x [cx $i]
    via via3 $x [expr {$array_top - 0.3}]
    vwire metal4 $x [expr {$array_top - 0.3}] $y_vss
    via via3 $x $y_vss
}

# ---------------------------------------------------------------------------
# Upper band: XMload and XMtail in the AVDD33 well
# ---------------------------------------------------------------------------

set yl 89.2
set xl 34.0
set xt 78.0
place_centred $cell_load $xl $yl 1
place_centred $cell_tail $xt $yl 1
set y_top_vbg  [expr {$yl + 2.9}]
set y_top_avdd [expr {$yl + 3.5}]
set y_top_tail [expr {$yl + 4.1}]
set column_top [expr {$yl + 1.9}]

proc lift {x y_from y_bus} {
    vwire metal2 $x $y_from $y_bus 0.2
    via via2 $x $y_bus
}
for {set k 0} {$k <= 14} {incr k} {
    set x [expr {$xl - 30.66 + 4.38 * $k}]
    if {$k % 2 == 0} {
        lift $x $column_top $y_top_vbg
    } else {
        lift $x $column_top $y_top_avdd
    }
}
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$xt - 8.76 + 4.38 * $k}]
    if {$k % 2 == 0} {
        lift $x $column_top $y_top_tail
    } else {
        lift $x $column_top $y_top_avdd
    }
}

# VBP gate strap under both devices, fed from XMpu's gate
set y_vbp [expr {$yl - 2.8}]
for {set k 0} {$k < 14} {incr k} {
    raise [expr {$xl - 28.47 + 4.38 * $k}] [expr {$yl - 2.22}] $y_vbp
}
for {set k 0} {$k < 4} {incr k} {
    raise [expr {$xt - 6.57 + 4.38 * $k}] [expr {$yl - 2.22}] $y_vbp
}
hwire metal2 [expr {$xl - 28.47}] [expr {$xt + 6.57}] $y_vbp
raise $xpu [expr {$yn + 0.37}] $y_vbp
pin VBP metal2 [expr {$xpu - 0.15}] [expr {$y_vbp - 0.15}] [expr {$xpu + 0.15}] [expr {$y_vbp + 0.15}]

# Well and its tie strip
rect nwell 2.57 [expr {$yl - 2.62}] 87.53 [expr {$yl + 4.2}]
tie hvnsd hvnsc 3.3 [expr {$yl + 2.55}] 86.8 [expr {$yl + 3.55}]
for {set k 0} {$k < 14} {incr k 2} {
    set x [expr {$xl - 28.47 + 4.38 * $k}]
    via via1 $x [expr {$yl + 3.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$yl + 3.0}] [expr {$x + 0.15}] [expr {$yl + 3.65}]
    via via2 $x $y_top_avdd
}

hwire metal3 [expr {$xl - 30.66}] [expr {$xl + 30.66}] $y_top_vbg
hwire metal3 2.8 [expr {$xt + 4.38}] $y_top_avdd
hwire metal3 [expr {$xt - 8.76}] $x_tail $y_top_tail

# Links between the bands
set x_avdd 2.8
via via3 $x_avdd $y_low
vwire metal4 $x_avdd $y_low $y_top_avdd
via via3 $x_avdd $y_top_avdd
via via3 $x_tail $y_top_tail
vwire metal4 $x_tail $y_tail $y_top_tail
set x_vbg_link 55.0
via via3 $x_vbg_link $y_vbg
vwire metal4 $x_vbg_link $y_vbg $y_top_vbg
via via3 $x_vbg_link $y_top_vbg

# ---------------------------------------------------------------------------
# NMOS mirror along the top: fingers 0 and 3 are XMn1, 1 and 2 XMn2
# ---------------------------------------------------------------------------

# All four gates and the two outer drains are xd, the inner columns VSS and the
# centre column AMP.
set xm 50.86
set ym [expr {$yl + 6.55}]
set y_mirror_vss [expr {$yl + 4.7}]
set y_mirror_amp [expr {$yl + 5.3}]
set y_mirror_gate [expr {$ym + 0.97}]
place_centred $cell_mirr $xm $ym -1
set mirror_bottom [expr {$ym - 0.65}]

# xd: gate strap on Metal3, outer drains bridged to their gate pads
foreach dx {-36.57 -12.19 12.19 36.57} { via via2 [expr {$xm + $dx}] $y_mirror_gate }
hwire metal3 [expr {$xm - 36.57}] [expr {$xm + 36.57}] $y_mirror_gate
rect metal2 [expr {$xm - 48.86}] [expr {$ym + 0.55}] [expr {$xm - 48.2}] [expr {$ym + 1.115}]
rect metal2 [expr {$xm + 48.2}] [expr {$ym + 0.55}] [expr {$xm + 48.86}] [expr {$ym + 1.115}]
set x_xd $xp
via via3 $x_xd $y_mirror_gate
vwire metal4 $x_xd $y_xd $y_mirror_gate
via via3 $x_xd $y_xd

# Substrate tie on VSS under the mirror tracks
tie psd psc 2.0 [expr {$yl + 4.5}] 99.7 [expr {$yl + 5.2}]

# VSS: inner columns to the tie and down the array's first VSS column
foreach dx {-24.38 24.38} {
    drop [expr {$xm + $dx}] $mirror_bottom $y_mirror_vss
    via via1 [expr {$xm + $dx}] [expr {$yl + 4.85}]
}
hwire metal3 [expr {$xm - 24.38}] [expr {$xm + 24.38}] $y_mirror_vss
set x_vss_link [cx 7]
via via3 $x_vss_link $y_mirror_vss
vwire metal4 $x_vss_link $y_vss $y_mirror_vss

# AMP: centre column over to the Miller capacitor's link
drop $xm $mirror_bottom $y_mirror_amp
hwire metal3 $xm $x_amp_link $y_mirror_amp
via via3 $x_amp_link $y_mirror_amp

# ---------------------------------------------------------------------------
# Miller capacitor over the lower band, top plate on AMP
# ---------------------------------------------------------------------------

set xc 50.0
set yc 79.0
place $cell_cap $xc $yc
rect metal5 [expr {$xc + 4.0}] [expr {$yc - 0.4}] [expr {$x_vbg_link + 0.4}] [expr {$yc + 0.4}]
via via4 $x_vbg_link $yc
set y_amp_land 76.1
rect metal6 [expr {$xc - 3.5}] [expr {$yc - 3.5}] [expr {$xc + 3.5}] [expr {$yc + 3.5}]
rect metal6 [expr {$xc + 3.0}] [expr {$y_amp_land - 1.0}] [expr {$x_amp_link + 1.0}] [expr {$y_amp_land + 1.0}]
rect metal5 [expr {$x_amp_link - 0.5}] [expr {$y_amp_land - 0.5}] [expr {$x_amp_link + 0.5}] [expr {$y_amp_land + 0.5}]
via via5 $x_amp_link $y_amp_land 0.31
via via4 $x_amp_link $y_amp_land
vwire metal4 $x_amp_link $y_amp $y_mirror_amp
via via3 $x_amp_link $y_amp

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin AVDD33 metal3 10.0 [expr {$y_top_avdd - 0.15}] 11.0 [expr {$y_top_avdd + 0.15}]
pin VSS metal3 60.0 [expr {$y_vss - 0.15}] 61.0 [expr {$y_vss + 0.15}]
pin VBG metal3 45.0 [expr {$y_vbg - 0.15}] 46.0 [expr {$y_vbg + 0.15}]
pin AMP metal3 80.0 [expr {$y_amp - 0.15}] 81.0 [expr {$y_amp + 0.15}]

select top cell
puts "bandgap bbox [box values]"
gds write $out/bandgap.gds
puts [exec $::env(PYTHON_EXE) layout/resistor_layers.py $out/bandgap.gds --kind rppd]
quit -noprompt
