# device sizes
set lna_w 4
set lna_l 0.25
set lna_fingers 18
set cc_side 30
set quad_w 10
set quad_l 0.15
set quad_fingers 9
set load_w 2.85
set load_l 3.54

set gds_out build/layout/enstak_core.gds

snap internal
drc off

proc u {x} {
    return [expr {round($x * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# a via centred on (x, y), grown to w by h, with its two metals
proc via {level x y {w 0} {h 0}} {
    lassign [dict get {
        1 {via1 metal1 metal2 0.26}
        2 {via2 metal2 metal3 0.28}
        3 {via3 metal3 metal4 0.32}
    } $level] cut lower upper size
    set hw [expr {max($w, $size) / 2.0}]
    set hh [expr {max($h, $size) / 2.0}]
    rect $lower [expr {$x - $hw}] [expr {$y - $hh - 0.05}] [expr {$x + $hw}] [expr {$y + $hh + 0.05}]
    rect $upper [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.05}] [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.05}]
    rect $cut [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc place {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell {*}$orient child 0 0 parent [u $x] [u $y]
}

# p+ tap ring with metal1 all round, on the centre lines given. contacts stop short
# of the corners, so rings that share an edge merge without crowding the cuts.
proc ring {x1 y1 x2 y2} {
    foreach {layer half inset} {psd 0.085 0 psc 0.085 0.4 locali 0.085 0 viali 0.085 0.4 metal1 0.115 0} {
        rect $layer [expr {$x1 - $half + $inset}] [expr {$y1 - $half}] [expr {$x2 + $half - $inset}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half + $inset}] [expr {$y2 - $half}] [expr {$x2 + $half - $inset}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half + $inset}] [expr {$x1 + $half}] [expr {$y2 + $half - $inset}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half + $inset}] [expr {$x2 + $half}] [expr {$y2 + $half - $inset}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::${generator}_defaults]
    foreach {key value} $parameters {
        dict set p $key $value
    }
    sky130::${generator}_draw $p
}

# device cells
device enstak_core_lna sky130_fd_pr__nfet_01v8 [list w $lna_w l $lna_l nf 1 guard 0 topc 1 botc 0]
device enstak_core_quad sky130_fd_pr__nfet_01v8 [list w $quad_w l $quad_l nf 1 guard 0 topc 1 botc 0]
device enstak_core_load sky130_fd_pr__res_high_po_2p85 [list w $load_w l $load_l guard 0]
device enstak_core_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side]

load enstak_core -silent

# the generator centres a single finger on its diffusion plus the top gate contact,
# so the diffusion centre sits 0.155 um below the cell origin.
set gate_offset 0.155

# one finger: source and drain stripes at +-sd from x, gate pad above the diffusion
proc finger {cell x y w l source drain gate} {
    global gate_offset
    place $cell $x [expr {$y + $gate_offset}]
    set sd [expr {$l / 2 + 0.145}]
    set h [expr {$w / 2}]
    lassign $source source_y source_via
    lassign $drain drain_y drain_via
    rect metal1 [expr {$x - $sd - 0.115}] [expr {min($source_y, $y) - 0.18}] [expr {$x - $sd + 0.115}] [expr {$y - $h + 0.2}]
    if {$source_via} {via 1 [expr {$x - $sd}] $source_y}
    if {$drain_y < $y - $h} {
        rect metal1 [expr {$x + $sd - 0.115}] [expr {$drain_y - 0.18}] [expr {$x + $sd + 0.115}] [expr {$y - $h + 0.2}]
    }
    if {$drain_via} {via 1 [expr {$x + $sd}] $drain_y}
    lassign $gate gate_y gate_via
    rect metal1 [expr {$x - 0.145}] [expr {$y + $h + 0.2}] [expr {$x + 0.145}] [expr {$gate_y + 0.18}]
    if {$gate_via} {via 1 $x $gate_y}
}

# ABBA repeated, so both devices of a row share one centroid
proc side_of {k} {
    return [expr {($k % 4 == 0 || $k % 4 == 3) ? "a" : "b"}]
}

# floorplan from the bottom: RF inputs and Cc, LNA, quad, loads, IF outputs
set lna_pitch [expr {$lna_l + 1.2}]
set lna_units [expr {2 * $lna_fingers + 2}]
set lna_span [expr {($lna_units - 1) * $lna_pitch / 2}]
set lna_ring_hw [expr {$lna_span + 1.3}]
set lna_h [expr {$lna_w / 2}]

set quad_pitch [expr {$quad_l + 1.2}]
set quad_units [expr {2 * $quad_fingers + 2}]
set quad_span [expr {($quad_units - 1) * $quad_pitch / 2}]
set quad_ring_hw [expr {$quad_span + 1.3}]
set quad_h [expr {$quad_w / 2}]

set load_pitch [expr {$load_w + 1.5}]
set load_ring_hw [expr {2.5 * $load_pitch + $load_w / 2 + 1.0}]
set head_in [expr {($load_l - 0.16) / 2}]
set head_out [expr {$head_in + 2.16}]
set head_y [expr {$head_in + 1.08}]

set edge_x [expr {$lna_ring_hw + 2.0}]
set side_x [expr {$lna_ring_hw + 1.2}]

# cross-coupling capacitors
set cap_hh [expr {$cc_side / 2 + 0.2}]
set cap_hw [expr {$cc_side / 2 + 0.93}]
set cap_x [expr {max($lna_ring_hw - $cap_hw, $cap_hw + 1.0)}]
set cap_y [expr {0.6 + $cap_hh}]
set cap_top [expr {$cap_y + $cap_hh}]
place enstak_core_cc [expr {-$cap_x}] $cap_y
place enstak_core_cc $cap_x $cap_y h

# lna pair
set lna_y [expr {$cap_top + 1.2 + 2.1 + $lna_h}]
set rfp_y [expr {$lna_y - $lna_h - 0.65}]
set rfn_y [expr {$lna_y - $lna_h - 1.35}]
set xn_y [expr {$lna_y + $lna_h - 1.15}]
set xp_y [expr {$lna_y + $lna_h - 0.35}]
set gp_y [expr {$lna_y + $lna_h + 0.85}]
set gn_y [expr {$lna_y + $lna_h + 1.55}]
set lna_ring_bottom [expr {$lna_y - $lna_h - 2.1}]
set lna_ring_top [expr {$lna_y + $lna_h + 2.35}]

for {set i 0} {$i < $lna_units} {incr i} {
    set x [expr {-$lna_span + $i * $lna_pitch}]
    if {$i == 0 || $i == $lna_units - 1} {
        finger enstak_core_lna $x $lna_y $lna_w $lna_l \
            [list $lna_ring_bottom 0] [list $lna_ring_bottom 0] [list $lna_ring_top 0]
    } elseif {[side_of [expr {$i - 1}]] eq "a"} {
        finger enstak_core_lna $x $lna_y $lna_w $lna_l [list $rfp_y 1] [list $xp_y 1] [list $gp_y 1]
    } else {
        finger enstak_core_lna $x $lna_y $lna_w $lna_l [list $rfn_y 1] [list $xn_y 1] [list $gn_y 1]
    }
}
ring [expr {-$lna_ring_hw}] $lna_ring_bottom $lna_ring_hw $lna_ring_top

set track_end [expr {$lna_span + 0.4}]
set rf_end [expr {max($track_end, $cap_x + 1.2)}]
rect metal2 [expr {-$rf_end}] [expr {$rfp_y - 0.22}] $track_end [expr {$rfp_y + 0.22}]
rect metal2 [expr {-$track_end}] [expr {$rfn_y - 0.22}] $rf_end [expr {$rfn_y + 0.22}]
rect metal2 [expr {-$track_end}] [expr {$xp_y - 0.22}] $track_end [expr {$xp_y + 0.22}]
rect metal2 [expr {-$track_end}] [expr {$xn_y - 0.22}] $track_end [expr {$xn_y + 0.22}]
rect metal2 [expr {-$track_end}] [expr {$gp_y - 0.22}] [expr {$side_x + 0.4}] [expr {$gp_y + 0.22}]
rect metal2 [expr {-$side_x - 0.4}] [expr {$gn_y - 0.22}] $track_end [expr {$gn_y + 0.22}]

# RF inputs: bottom plates to the sources, pins on the bottom edge
foreach {name sign track_y} [list RFP -1 $rfp_y RFN 1 $rfn_y] {
    set x [expr {$sign * $cap_x}]
    via 2 $x $track_y 1.6
    rect metal3 [expr {$x - 1.0}] [expr {$cap_top - 1.0}] [expr {$x + 1.0}] [expr {$track_y + 0.2}]
    pin $name metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 1.2
}

# gates: metal4 down the sides onto the top plates
foreach {name sign track_y} [list GN -1 $gn_y GP 1 $gp_y] {
    set x [expr {$sign * $side_x}]
    via 2 $x $track_y
    via 3 $x $track_y
    rect metal3 [expr {$x - 0.3}] [expr {$track_y - 0.3}] [expr {$x + 0.3}] [expr {$track_y + 0.3}]
    pin $name metal4 [expr {$x - 0.5}] [expr {$cap_y - 0.5}] [expr {$x + 0.5}] [expr {$track_y + 0.25}]
    set plate [expr {$sign * ($cap_x + $cc_side / 2 - 1.5)}]
    rect metal4 [expr {min($x, $plate)}] [expr {$cap_y - 0.5}] [expr {max($x, $plate)}] [expr {$cap_y + 0.5}]
}

# switching quad, one row for each tail
set row_y(xp) [expr {$lna_ring_top + 1.0 + $quad_h}]
set row_y(xn) [expr {$row_y(xp) + $quad_h + 2.35 + 1.0 + $quad_h}]
set pair(xp) {a {yp qp} b {yn qn}}
set pair(xn) {a {yn qp} b {yp qn}}

foreach row {xp xn} {
    set y $row_y($row)
    set track(source) [expr {$y - $quad_h + 0.6}]
    set track(yp) [expr {$y + $quad_h - 0.6}]
    set track(yn) [expr {$y + $quad_h - 1.3}]
    set track(qp) [expr {$y + $quad_h + 0.85}]
    set track(qn) [expr {$y + $quad_h + 1.55}]
    set bottom [expr {$y - $quad_h - 1.0}]
    set top [expr {$y + $quad_h + 2.35}]
    for {set i 0} {$i < $quad_units} {incr i} {
        set x [expr {-$quad_span + $i * $quad_pitch}]
        if {$i == 0 || $i == $quad_units - 1} {
            finger enstak_core_quad $x $y $quad_w $quad_l [list $bottom 0] [list $bottom 0] [list $top 0]
        } else {
            lassign [dict get $pair($row) [side_of [expr {$i - 1}]]] drain gate
            finger enstak_core_quad $x $y $quad_w $quad_l \
                [list $track(source) 1] [list $track($drain) 1] [list $track($gate) 1]
        }
    }
    ring [expr {-$quad_ring_hw}] $bottom $quad_ring_hw $top
    set track_end [expr {$quad_span + 0.4}]
    foreach net {source yp yn} {
        rect metal2 [expr {-$track_end}] [expr {$track($net) - 0.22}] $track_end [expr {$track($net) + 0.22}]
    }
    set lo_x [expr {$quad_ring_hw + 1.2}]
    rect metal2 [expr {-$lo_x - 0.4}] [expr {$track(qp) - 0.22}] $track_end [expr {$track(qp) + 0.22}]
    rect metal2 [expr {-$track_end}] [expr {$track(qn) - 0.22}] [expr {$lo_x + 0.4}] [expr {$track(qn) + 0.22}]
    via 2 [expr {-$lo_x}] $track(qp)
    via 2 $lo_x $track(qn)
    set lo_y($row,qp) $track(qp)
    set lo_y($row,qn) $track(qn)
    set source_y($row) $track(source)
    set out_y($row,yp) $track(yp)
    set out_y($row,yn) $track(yn)
    set quad_top $top
}

# LO gates enter from the sides
foreach {name sign} {QP -1 QN 1} {
    set net [string tolower $name]
    set x [expr {$sign * $lo_x}]
    rect metal3 [expr {$x - 0.25}] [expr {$lo_y(xp,$net) - 0.25}] [expr {$x + 0.25}] [expr {$lo_y(xn,$net) + 0.25}]
    set outer [expr {$sign * $edge_x}]
    pin $name metal3 [expr {min($x, $outer)}] [expr {$lo_y(xp,$net) - 0.25}] [expr {max($x, $outer)}] [expr {$lo_y(xp,$net) + 0.25}]
}

# load resistors, D A B B A D: rl1b (YP head) at 1, rl2a and rl1a (VDD heads) at 2 and 4, rl2b (YN head) at 3
set load_y [expr {$quad_top + 1.0 + $head_out}]
set load_bottom [expr {$quad_top}]
set load_top [expr {$load_y + $head_out + 1.0}]
for {set j 0} {$j < 6} {incr j} {
    set load_x($j) [expr {($j - 2.5) * $load_pitch}]
    place enstak_core_load $load_x($j) $load_y
}
ring [expr {-$load_ring_hw}] $load_bottom $load_ring_hw $load_top
foreach j {0 5} {
    rect metal1 [expr {$load_x($j) - 0.5}] $load_bottom [expr {$load_x($j) + 0.5}] $load_top
}

# tails to the quad sources, clear of the IF risers over the output heads
foreach {name sign lna_track} [list XP -1 $xp_y XN 1 $xn_y] {
    set x [expr {$sign * $load_pitch}]
    set net [string tolower $name]
    via 2 $x $lna_track
    via 2 $x $source_y($net)
    rect metal3 [expr {$x - 0.3}] $lna_track [expr {$x + 0.3}] $source_y($net)
    label $name c metal3
}

# IF outputs and supply
set top_head [expr {$load_y + $head_y}]
set bottom_head [expr {$load_y - $head_y}]
set vdd_y [expr {$load_top + 1.2}]
set edge_y [expr {$vdd_y + 1.5}]
foreach {name j} {YP 1 YN 3} {
    set net [string tolower $name]
    set x $load_x($j)
    via 1 $x $top_head [expr {$load_w - 0.8}] 1.0
    via 2 $x $top_head [expr {$load_w - 0.8}] 1.0
    rect metal3 [expr {$x - 0.5}] [expr {$out_y(xp,$net) - 0.2}] [expr {$x + 0.5}] $edge_y
    via 2 $x $out_y(xp,$net)
    via 2 $x $out_y(xn,$net)
    pin $name metal3 [expr {$x - 0.5}] [expr {$edge_y - 1.0}] [expr {$x + 0.5}] $edge_y
}
foreach j {2 4} {
    via 1 $load_x($j) $top_head [expr {$load_w - 0.8}] 1.0
    rect metal2 [expr {$load_x($j) - 0.75}] $top_head [expr {$load_x($j) + 0.75}] $vdd_y
}
pin VDD metal2 [expr {-$load_ring_hw}] [expr {$vdd_y - 0.5}] $load_ring_hw [expr {$vdd_y + 0.5}]

# series straps: B pair in metal1, A pair in metal2 across it
rect metal1 [expr {$load_x(2)}] [expr {$bottom_head - 0.5}] [expr {$load_x(3)}] [expr {$bottom_head + 0.5}]
via 1 $load_x(1) $bottom_head [expr {$load_w - 0.8}] 0.6
via 1 $load_x(4) $bottom_head [expr {$load_w - 0.8}] 0.6
rect metal2 [expr {$load_x(1)}] [expr {$bottom_head - 0.4}] [expr {$load_x(4)}] [expr {$bottom_head + 0.4}]

# ground
pin VSS metal1 [expr {-$lna_ring_hw - 0.2}] [expr {$lna_ring_bottom - 0.2}] [expr {-$lna_ring_hw + 0.2}] [expr {$lna_ring_top + 0.2}]

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
