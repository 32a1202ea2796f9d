# device sizes
set lna_w 4
set lna_l 0.25
set lna_fingers 18
set cc_side 30
set quad_w 10
set quad_l 0.15
set quad_fingers 9
set load_w 2.85
set load_l 8.34

set gds_out build/layout/enstak_core.gds

snap internal
drc off

proc u {x} {
    return [expr {round($x * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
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
device enstak_core_lna sky130_fd_pr__nfet_01v8 [list w $lna_w l $lna_l nf 1 guard 0 topc 1 botc 1]
device enstak_core_quad sky130_fd_pr__nfet_01v8 [list w $quad_w l $quad_l nf 1 guard 0 topc 1 botc 1]
device enstak_core_load sky130_fd_pr__res_high_po_2p85 [list w $load_w l $load_l guard 0]
device enstak_core_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side]

load enstak_core -silent

# one finger: source and drain stripes at +-sd from x, gate pads strapped up and down
proc finger {cell x y w l source drain top bottom} {
    place $cell $x $y
    set sd [expr {$l / 2 + 0.145}]
    set h [expr {$w / 2}]
    via 1 [expr {$x - $sd}] $source
    via 1 [expr {$x + $sd}] $drain
    rect metal1 [expr {$x - 0.145}] [expr {$y + $h + 0.2}] [expr {$x + 0.145}] [expr {$top + 0.18}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - $h - 0.2}] [expr {$x + 0.145}] [expr {$bottom - 0.18}]
    via 1 $x $top
    via 1 $x $bottom
}

# end dummy tied to the ring
proc dummy {cell x y w l ring_y} {
    place $cell $x $y
    set sd [expr {$l / 2 + 0.145}]
    foreach side {-1 1} {
        set edge [expr {$y + $side * $w / 2}]
        rect metal1 [expr {$x - $sd - 0.115}] [expr {$edge - $side * 0.3}] [expr {$x + $sd + 0.115}] [expr {$edge + $side * 0.39}]
    }
    set edge [expr {$y + ($ring_y > $y ? 1 : -1) * $w / 2}]
    rect metal1 [expr {$x - 0.145}] $edge [expr {$x + 0.145}] $ring_y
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
set quad_units [expr {4 * $quad_fingers + 2}]
set quad_span [expr {($quad_units - 1) * $quad_pitch / 2}]
set quad_ring_hw [expr {$quad_span + 1.3}]
set quad_h [expr {$quad_w / 2}]

set load_pitch [expr {$load_w + 1.5}]
set load_ring_hw [expr {4.5 * $load_pitch + $load_w / 2 + 1.0}]
set head_out [expr {$load_l / 2 + 2.08}]
set head_y [expr {$load_l / 2 + 1.0}]

# cross-coupling capacitors
set cap_hh [expr {$cc_side / 2 + 0.2}]
set cap_hw [expr {$cc_side / 2 + 0.93}]
set cap_x [expr {max($lna_ring_hw - $cap_hw, $cap_hw + 1.0)}]
set cap_y [expr {0.6 + $cap_hh}]
set cap_top [expr {$cap_y + $cap_hh}]
place enstak_core_cc [expr {-$cap_x}] $cap_y
place enstak_core_cc $cap_x $cap_y h

# ground bars clear of the LO risers
set bar_x [expr {$quad_ring_hw + 5.1}]
set edge_x [expr {max($bar_x + 1.5, $cap_x + $cap_hw)}]

# lna pair
set lna_ring_bottom [expr {$cap_top + 1.2}]
set lna_y [expr {$lna_ring_bottom + $lna_h + 2.35}]
set lna_ring_top [expr {$lna_y + $lna_h + 2.35}]
foreach {net offset} {rfn -1.05 rfp -0.35 xp 0.35 xn 1.05} {
    set lna_track($net) [expr {$lna_y + $offset}]
}
foreach {net offset} {gp 0.85 gn 1.55} {
    set lna_track(${net}_top) [expr {$lna_y + $lna_h + $offset}]
    set lna_track(${net}_bottom) [expr {$lna_y - $lna_h - $offset}]
}

for {set i 0} {$i < $lna_units} {incr i} {
    set x [expr {-$lna_span + $i * $lna_pitch}]
    if {$i == 0 || $i == $lna_units - 1} {
        dummy enstak_core_lna $x $lna_y $lna_w $lna_l $lna_ring_top
    } else {
        lassign [dict get {a {rfp xp gp} b {rfn xn gn}} [side_of [expr {$i - 1}]]] source drain gate
        finger enstak_core_lna $x $lna_y $lna_w $lna_l $lna_track($source) $lna_track($drain) \
            $lna_track(${gate}_top) $lna_track(${gate}_bottom)
    }
}
ring [expr {-$lna_ring_hw}] $lna_ring_bottom $lna_ring_hw $lna_ring_top

set track_end [expr {$lna_span + 0.4}]
foreach net [array names lna_track] {
    rect metal2 [expr {-$track_end}] [expr {$lna_track($net) - 0.22}] $track_end [expr {$lna_track($net) + 0.22}]
}

# RF inputs: bottom plates to the sources, pins on the bottom edge
foreach {name sign} {RFP -1 RFN 1} {
    set net [string tolower $name]
    set x [expr {$sign * $cap_x}]
    via 2 $x $lna_track($net) 1.6
    rect metal3 [expr {$x - 1.0}] [expr {$cap_top - 1.0}] [expr {$x + 1.0}] [expr {$lna_track($net) + 0.2}]
    pin $name metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 1.2
}

# gates: top plates straight up to the middle of the row, both gate tracks fed there
foreach {name sign} {GN -1 GP 1} {
    set net [string tolower $name]
    set x [expr {$sign * ($cap_x - $cc_side / 2 + 1.925)}]
    set bottom $lna_track(${net}_bottom)
    set top $lna_track(${net}_top)
    via 3 $x $bottom 1.2
    via 2 $x $bottom 1.2
    via 2 $x $top 1.2
    rect metal3 [expr {$x - 0.7}] $bottom [expr {$x + 0.7}] $top
    pin $name metal4 [expr {$x - 0.75}] [expr {$cap_top - 1.5}] [expr {$x + 0.75}] [expr {$bottom + 0.3}]
}

# i and q quads, one row for each tail, mirrored about the block centre with the LO
# phases swapped, so every LO phase sees the P and N drains of its channel alike
set quad_bottom $lna_ring_top
set quad_center [expr {$quad_bottom + 2 * $quad_h + 7.05}]
set quad_top [expr {$quad_center + 2 * $quad_h + 7.05}]
# nine fingers a device cannot all share one centroid, so the middle group is
# ordered to keep the I pair (a, c) and the Q pair (b, d) centred
set sequence [string repeat abcddcba 2]bacd[string repeat abcddcba 2]
set devices(xp) {a {yip lip} b {yqp lqp} c {yin lin} d {yqn lqn}}
set devices(xn) {a {yip lin} b {yqp lqn} c {yin lip} d {yqn lqp}}
set lo_outer(xp) {lip lin lqp lqn}
set lo_inner(xp) {lqp lqn lip lin}
set lo_outer(xn) {lin lip lqn lqp}
set lo_inner(xn) {lqn lqp lin lip}
set outward(xp) -1
set outward(xn) 1
foreach net {lip lqp lqn lin} k {0 1 2 3} {
    set riser_x($net) [expr {-$quad_ring_hw - 1.3 - $k}]
    set lo_tracks($net) {}
}

set track_end [expr {$quad_span + 0.4}]
foreach row {xp xn} {
    set s $outward($row)
    set y [expr {$quad_center + $s * ($quad_h + 3.3)}]
    set source_y($row) $y
    rect metal2 [expr {-$track_end}] [expr {$y - 0.22}] $track_end [expr {$y + 0.22}]
    foreach {net offset} {yip 3.2 yqp 1.6 yqn -1.6 yin -3.2} {
        set track [expr {$y + $s * $offset}]
        set drain_y($row,$net) $track
        rect metal2 [expr {-$track_end}] [expr {$track - 0.22}] $track_end [expr {$track + 0.22}]
    }
    foreach outer_net $lo_outer($row) inner_net $lo_inner($row) j {0 1 2 3} {
        set offset [expr {$quad_h + 0.85 + 0.7 * $j}]
        set outer($outer_net) [expr {$y + $s * $offset}]
        set inner($inner_net) [expr {$y - $s * $offset}]
    }
    for {set i 0} {$i < $quad_units} {incr i} {
        set x [expr {-$quad_span + $i * $quad_pitch}]
        if {$i == 0 || $i == $quad_units - 1} {
            dummy enstak_core_quad $x $y $quad_w $quad_l [expr {$quad_center + $s * ($quad_top - $quad_center)}]
        } else {
            lassign [dict get $devices($row) [string index $sequence [expr {$i - 1}]]] drain gate
            finger enstak_core_quad $x $y $quad_w $quad_l $y $drain_y($row,$drain) \
                [expr {max($outer($gate), $inner($gate))}] [expr {min($outer($gate), $inner($gate))}]
        }
    }
    foreach net {lip lin lqp lqn} {
        lappend lo_tracks($net) $outer($net) $inner($net)
        foreach track [list $outer($net) $inner($net)] {
            rect metal2 [expr {$riser_x($net) - 0.3}] [expr {$track - 0.22}] $track_end [expr {$track + 0.22}]
        }
    }
}
ring [expr {-$quad_ring_hw}] $quad_bottom $quad_ring_hw $quad_top

# LO risers outside the ring, fed by four equal lines from the left edge. each
# line crosses all four risers and has VSS on one side and its partner on the other.
foreach net {lip lin lqp lqn} {
    set x $riser_x($net)
    set tracks [lsort -real $lo_tracks($net)]
    rect metal3 [expr {$x - 0.25}] [lindex $tracks 0] [expr {$x + 0.25}] [lindex $tracks end]
    foreach track $tracks {
        via 2 $x $track
    }
}
set line_end [expr {$riser_x(lip) + 0.3}]
foreach name {VSS LIP LIN VSS LQP LQN VSS} n {0 1 2 3 4 5 6} {
    set y [expr {$quad_center + ($n - 3) * 1.0}]
    if {$name eq "VSS"} {
        rect metal4 [expr {-$edge_x}] [expr {$y - 0.25}] $line_end [expr {$y + 0.25}]
        foreach level {1 2 3} {
            via $level [expr {-$bar_x - 0.75}] $y 0.6 0.6
        }
    } else {
        via 3 $riser_x([string tolower $name]) $y
        pin $name metal4 [expr {-$edge_x}] [expr {$y - 0.25}] $line_end [expr {$y + 0.25}]
    }
}

# tails to the quad sources, between the IF risers
foreach {name sign} {XP -1 XN 1} {
    set net [string tolower $name]
    set x [expr {$sign * 1.5 * $load_pitch}]
    via 2 $x $lna_track($net)
    via 2 $x $source_y($net)
    rect metal3 [expr {$x - 0.3}] $lna_track($net) [expr {$x + 0.3}] $source_y($net)
    label $name c metal3
}

# load resistors: D I1a I1b Q1a Q1b Q2b Q2a I2b I2a D, VDD and IF on the top heads
# and one metal1 link of one pitch at the bottom heads of every load
set load_bottom $quad_top
set load_y [expr {$quad_top + 1.0 + $head_out}]
set load_top [expr {$load_y + $head_out + 1.0}]
for {set j 0} {$j < 10} {incr j} {
    set load_x($j) [expr {($j - 4.5) * $load_pitch}]
    place enstak_core_load $load_x($j) $load_y
}
ring [expr {-$load_ring_hw}] $load_bottom $load_ring_hw $load_top
foreach j {0 9} {
    rect metal1 [expr {$load_x($j) - 0.5}] $load_bottom [expr {$load_x($j) + 0.5}] $load_top
}
set top_head [expr {$load_y + $head_y}]
set bottom_head [expr {$load_y - $head_y}]
foreach j {1 3 5 7} {
    rect metal1 $load_x($j) [expr {$bottom_head - 0.5}] $load_x([expr {$j + 1}]) [expr {$bottom_head + 0.5}]
}

# IF outputs and supply
set vdd_y [expr {$load_top + 1.2}]
set edge_y [expr {$vdd_y + 1.5}]
foreach {name j} {YIP 2 YQP 4 YQN 5 YIN 7} {
    set net [string tolower $name]
    set x $load_x($j)
    via 1 $x $top_head [expr {$load_w - 0.8}] 1.0
    via 2 $x $top_head [expr {$load_w - 0.8}] 1.0
    via 2 $x $drain_y(xp,$net)
    via 2 $x $drain_y(xn,$net)
    set low [expr {min($drain_y(xp,$net), $drain_y(xn,$net)) - 0.2}]
    rect metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $edge_y
    pin $name metal3 [expr {$x - 0.5}] [expr {$edge_y - 1.0}] [expr {$x + 0.5}] $edge_y
}
foreach j {1 3 6 8} {
    via 1 $load_x($j) $top_head [expr {$load_w - 0.8}] 1.0
    rect metal2 [expr {$load_x($j) - 0.75}] $top_head [expr {$load_x($j) + 0.75}] $vdd_y
}
pin VDD metal2 [expr {-$load_ring_hw}] [expr {$vdd_y - 0.5}] $load_ring_hw [expr {$vdd_y + 0.5}]

# ground: a bar on each edge, tied to every ring
foreach sign {-1 1} {
    set x [expr {$sign * $bar_x}]
    foreach {y ring_hw} [list $lna_y $lna_ring_hw $quad_center $quad_ring_hw $load_y $load_ring_hw] {
        rect metal1 $x [expr {$y - 0.5}] [expr {$sign * $ring_hw}] [expr {$y + 0.5}]
    }
    pin VSS metal1 $x $lna_ring_bottom [expr {$sign * $edge_x}] $load_top
}

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
