# hortune_comparator layout

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
addpath $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Floorplan, in um
# The latch, precharge and buffer devices are mirrored about the axis, with ol, xl
# and set on the left and or, xr and clr on the right. The pair is common-centroid
# about the same axis.
set axis 7.4
set cells_y 0.3
set buffer_jog_y 3.85
set precharge_y 5.165
set latch_p_y 9.165
set latch_n_y 14.41
set pair_y 19.91
set tail_y 24.82
set top_y 29.7

# Pins, left to right in the order of the ports: {name x width height}
set pins {inp -6 0.8 1.5 inn -3 0.8 1.5 clk 0 0.8 1.5 out 3 0.8 1.5 vdd 6 2.0 2.5 vss 9 2.0 2.5}
set vdd_x 6.0
set vss_x 9.0
set out_x 7.4
set clock_x 10.6
set clock_jog_y 28.4
set trunk_right 9.5

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Absolute x of a point dx from the axis
proc at {dx} { return [expr {$::axis + $dx}] }

# Wires of width w along x or y
proc hwire {layer x1 x2 y {w 0.26}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.26}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# Stack from a device's metal1 up to metal3
proc stack {x y {along v}} {
    via via1 $x $y $along
    via via2 $x $y
}

# Place a kit standard cell by its lower-left corner, or mirrored by its lower-right corner
proc kit_cell {name x y {mirrored 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$mirrored} {
        getcell sky130_fd_sc_hd__$name h child 0 0
    } else {
        getcell sky130_fd_sc_hd__$name child 0 0
    }
}

# Build
load hortune_comparator

# Tail switch, right of the axis so that its drain lands on a tail strip of the pair
# Its gate takes clk from the riser at the right edge; the source goes to the ring.
set tail_x [at 3.225]
device sky130_fd_pr__nfet_01v8 $tail_x $tail_y w 0.42 l 1
stack [at 2.58] $tail_y
vwire metal3 [at 2.58] [expr {$pair_y + 1.3 - 0.2}] [expr {$tail_y + 0.2}] 0.4
via via2 [at 2.58] [expr {$pair_y + 1.3}]
via via1 $tail_x [expr {$tail_y + 0.485}] h
hwire metal2 $tail_x [at $clock_x] [expr {$tail_y + 0.485}]
via via2 [at $clock_x] [expr {$tail_y + 0.485}]
via via1 [at 3.87] $tail_y
vwire metal2 [at 3.87] [expr {$tail_y - 0.995}] $tail_y
via via1 [at 3.87] [expr {$tail_y - 0.995}] h
hwire metal1 [expr {$tail_x - 1.19}] [at $trunk_right] [expr {$tail_y - 0.995}] 0.23

# Input pair: w=16 each as 4 fingers of 4 um, AABBBBAA between two dummies
# Strips k=0..10 at (k - 5) * 1.29: xl at k=2,8, xr at k=4,6, tail at the others.
# inp takes the bottom gate contacts of A, inn the top ones of B. The xl and xr
# straps span the same width and sit symmetric about the pair's centre line.
set pitch 1.29
device sky130_fd_pr__nfet_01v8 [at 0] $pair_y w 4 l 1 nf 10
foreach k {0 1 3 5 7 9 10} {
    foreach dy {1.3 -1.3} { via via1 [at [expr {($k - 5) * $pitch}]] [expr {$pair_y + $dy}] }
}
foreach dy {1.3 -1.3} { hwire metal2 [at -6.45] [at 6.45] [expr {$pair_y + $dy}] }
foreach k {2 8} { via via1 [at [expr {($k - 5) * $pitch}]] [expr {$pair_y - 0.45}] }
foreach k {4 6} { via via1 [at [expr {($k - 5) * $pitch}]] [expr {$pair_y + 0.45}] }
foreach dy {0.45 -0.45} { hwire metal2 [at -3.87] [at 3.87] [expr {$pair_y + $dy}] }
foreach j {1 2 7 8} { via via1 [at [expr {($j - 4.5) * $pitch}]] [expr {$pair_y - 2.275}] h }
foreach j {3 4 5 6} { via via1 [at [expr {($j - 4.5) * $pitch}]] [expr {$pair_y + 2.275}] h }
foreach dy {2.275 -2.275} { hwire metal2 [at -6.0] [at 6.0] [expr {$pair_y + $dy}] }

# Tie the dummy gates to the ring
foreach dx {-5.805 5.805} {
    foreach side {1 -1} {
        rect metal1 [at [expr {$dx - 0.3}]] [expr {$pair_y + $side * 2.3}] [at [expr {$dx + 0.3}]] [expr {$pair_y + $side * 2.7}]
    }
}
hwire metal1 [at 6.9] [at $trunk_right] [expr {$pair_y + 2.785}] 0.23

# Drain risers to the latch, one each side, over the tail strips at k=3 and k=7
# Both run from the xr strap down, so that xl and xr carry equal metal3.
via via2 [at -2.625] [expr {$pair_y - 0.45}]
via via2 [at 2.625] [expr {$pair_y + 0.45}]

# Mirrored halves: left (ol, xl, set) and right (or, xr, clr)
foreach sign {-1 1} {
    set inner [expr {$sign * 1.335}]
    set centre [expr {$sign * 1.98}]
    set outer [expr {$sign * 2.625}]

    # Drain riser from the pair to the xl or xr precharge device
    vwire metal3 [at $outer] [expr {$precharge_y - 0.2}] [expr {$pair_y + 0.65}] 0.4

    # Latch nfet: drain inner, source outer on the riser, gate from the band below
    device sky130_fd_pr__nfet_01v8 [at $centre] $latch_n_y w 2 l 1
    stack [at $outer] [expr {$latch_n_y + 0.5}]
    via via1 [at $inner] [expr {$latch_n_y - 0.5}]
    via via1 [at $centre] [expr {$latch_n_y - 1.275}] h

    # Latch pfet: drain inner, source outer to the ring, gate from the band above
    device sky130_fd_pr__pfet_01v8 [at $centre] $latch_p_y w 2 l 1
    via via1 [at $inner] [expr {$latch_p_y + 0.5}]
    via via1 [at $centre] [expr {$latch_p_y + 1.32}] h
    via via1 [at $outer] [expr {$latch_p_y - 0.5}]
    vwire metal2 [at $outer] [expr {$latch_p_y - 1.83}] [expr {$latch_p_y - 0.5}]
    via via1 [at $outer] [expr {$latch_p_y - 1.83}] h

    # Gate line of the two latch devices
    vwire metal2 [at $centre] [expr {$latch_p_y + 1.32}] [expr {$latch_n_y - 1.275}]

    # Precharge of ol or or, drain inner on the ol or or line
    # The unused top gate contact is grown to the minimum metal1 area.
    set latch_reset_x [expr {$sign * 1.555}]
    device sky130_fd_pr__pfet_01v8 [at $latch_reset_x] $precharge_y w 0.42 l 0.15
    via via1 [at $inner] $precharge_y
    via via1 [at [expr {$sign * 1.775}]] $precharge_y
    vwire metal2 [at [expr {$sign * 1.775}]] $precharge_y [expr {$precharge_y + 1.04}]
    via via1 [at [expr {$sign * 1.775}]] [expr {$precharge_y + 1.04}] h
    rect metal1 [at [expr {$latch_reset_x - 0.145}]] [expr {$precharge_y + 0.415}] [at [expr {$latch_reset_x + 0.145}]] [expr {$precharge_y + 0.77}]

    # Precharge of xl or xr, drain inner from the riser
    device sky130_fd_pr__pfet_01v8 [at [expr {$sign * 3.835}]] $precharge_y w 0.42 l 0.5
    via via2 [at $outer] $precharge_y
    hwire metal2 [at $outer] [at [expr {$sign * 3.44}]] $precharge_y
    via via1 [at [expr {$sign * 3.44}]] $precharge_y
    via via1 [at [expr {$sign * 4.23}]] $precharge_y
    vwire metal2 [at [expr {$sign * 4.23}]] $precharge_y [expr {$precharge_y + 1.04}]
    via via1 [at [expr {$sign * 4.23}]] [expr {$precharge_y + 1.04}] h

    # ol or or line: latch drains, precharge drain, down to the buffer input
    set buffer_x [expr {$sign * 0.675}]
    vwire metal2 [at $inner] $buffer_jog_y [expr {$latch_n_y - 0.5}]
    hwire metal2 [at [expr {$inner + $sign * 0.13}]] [at [expr {$buffer_x - $sign * 0.13}]] $buffer_jog_y
    vwire metal2 [at $buffer_x] [expr {$cells_y + 1.19}] $buffer_jog_y
    via via1 [at $buffer_x] [expr {$cells_y + 1.19}]
    via mcon [at $buffer_x] [expr {$cells_y + 1.19}]

    # Buffer and SR latch half
    # The inverter output reaches the NOR input on metal1 above the NOR's other input.
    kit_cell inv_1 [at [expr {$sign * 0.23}]] $cells_y [expr {$sign < 0}]
    kit_cell nor2_1 [at [expr {$sign * 1.61}]] $cells_y [expr {$sign < 0}]
    kit_cell tapvpwrvgnd_1 [at [expr {$sign * 2.99}]] $cells_y [expr {$sign < 0}]
    via mcon [at [expr {$sign * 1.135}]] [expr {$cells_y + 1.65}]
    via mcon [at [expr {$sign * 2.76}]] [expr {$cells_y + 1.19}]
    hwire metal1 [at [expr {$sign * 1.135}]] [at [expr {$sign * 2.89}]] [expr {$cells_y + 1.65}]
    vwire metal1 [at [expr {$sign * 2.76}]] [expr {$cells_y + 1.19}] [expr {$cells_y + 1.65}]
    via mcon [at [expr {$sign * 1.84}]] [expr {$cells_y + 1.19}]
    via via1 [at [expr {$sign * 1.84}]] [expr {$cells_y + 1.19}]
    via mcon [at [expr {$sign * 2.37}]] [expr {$cells_y + 0.6}]
    via via1 [at [expr {$sign * 2.37}]] [expr {$cells_y + 0.6}]
}
kit_cell tapvpwrvgnd_1 [at -0.23] $cells_y

# Cross-coupled gates in the band between the latch rows
# ol runs on the upper track and or on the lower one; each passes under the
# other's drain line once.
set band_y [expr {($latch_p_y + 1.945 + $latch_n_y - 1.9) / 2}]
foreach {track from to} [list [expr {$band_y + 0.25}] -1.335 1.98 [expr {$band_y - 0.25}] 1.335 -1.98] {
    hwire metal1 [at $from] [at $to] $track
    via via1 [at $from] $track h
    via via1 [at $to] $track h
}

# Clock riser at the right edge, from under the pins to the precharge row
# clk leaves its pin at once and runs down the block's edge, away from the pair,
# the latch and the inn riser, so that it couples to neither side.
via via2 [at 0] $clock_jog_y
hwire metal2 [at 0] [at $clock_x] $clock_jog_y
via via2 [at $clock_x] $clock_jog_y
vwire metal3 [at $clock_x] [expr {$precharge_y - 0.73}] [expr {$clock_jog_y + 0.2}] 0.4

# Precharge clock: bottom gate contacts joined on metal1, fed from the riser
hwire metal1 [at -4.065] [at $clock_x] [expr {$precharge_y - 0.53}] 0.23
stack [at $clock_x] [expr {$precharge_y - 0.53}] h

# SR latch cross-coupling
# out runs on metal2 and outb on metal3 under the cells' rails; out goes on to its riser.
hwire metal2 [at -1.97] [at $out_x] [expr {$cells_y + 0.6}]
vwire metal2 [at -1.84] [expr {$cells_y + 0.6}] [expr {$cells_y + 1.19}]
via via2 [at -2.37] [expr {$cells_y + 0.6}]
hwire metal3 [at -2.37] [at 2.04] [expr {$cells_y + 0.6}] 0.4
vwire metal3 [at 1.84] [expr {$cells_y + 0.6}] [expr {$cells_y + 1.19}] 0.4
via via2 [at 1.84] [expr {$cells_y + 1.19}]
via via2 [at $out_x] [expr {$cells_y + 0.6}]

# Supply bars
# vss: tail ring, pair ring and latch nfet rings on metal1 to the trunk; vdd: the
# pfet rings. The cells' rails join the trunks directly.
hwire metal1 [at -3.17] [at $trunk_right] [expr {$latch_n_y + 1.785}] 0.23
hwire metal1 [at -3.17] [at [expr {$vdd_x + 0.5}]] [expr {$latch_p_y - 1.83}] 0.23
hwire metal1 [at -4.775] [at [expr {$vdd_x + 0.5}]] [expr {$precharge_y + 1.04}] 0.23
hwire metal1 [at 3.45] [at $trunk_right] $cells_y 0.48
hwire metal1 [at 3.45] [at [expr {$vdd_x + 0.5}]] [expr {$cells_y + 2.72}] 0.48
foreach y [list [expr {$tail_y - 0.995}] [expr {$pair_y + 2.785}] [expr {$latch_n_y + 1.785}] $cells_y] {
    stack [at $vss_x] $y h
}
foreach y [list [expr {$latch_p_y - 1.83}] [expr {$precharge_y + 1.04}] [expr {$cells_y + 2.72}]] {
    stack [at $vdd_x] $y h
}

# Common nwell of the pfet rows and the cells
rect nwell [at -5.1] [expr {$cells_y + 1.4}] [at 5.1] [expr {$latch_p_y + 2.095}]

# Pins and their risers
# Pins sit on the top edge; each net then runs down on metal3.
vwire metal3 [at -6] [expr {$pair_y - 2.275 - 0.2}] $top_y 0.4
via via2 [at -6] [expr {$pair_y - 2.275}]
vwire metal3 [at -3] [expr {$pair_y + 2.275 - 0.2}] $top_y 0.4
via via2 [at -3] [expr {$pair_y + 2.275}]
set out_jog_y [expr {$tail_y + 1.86}]
vwire metal3 [at 3] [expr {$out_jog_y - 0.2}] $top_y 0.4
via via2 [at 3] $out_jog_y
hwire metal2 [at 3] [at $out_x] $out_jog_y
via via2 [at $out_x] $out_jog_y
vwire metal3 [at $out_x] [expr {$cells_y + 0.4}] [expr {$out_jog_y + 0.2}] 0.4
vwire metal3 [at $vdd_x] [expr {$cells_y + 2.52}] $top_y 1.0
vwire metal3 [at $vss_x] [expr {$cells_y - 0.2}] $top_y 1.0

paint_vias

set number 0
foreach {name dx width height} $pins {
    rect metal3 [at [expr {$dx - $width / 2}]] [expr {$top_y - $height}] [at [expr {$dx + $width / 2}]] $top_y
    label $name c metal3
    port make [incr number]
    puts "hortune_comparator: pin $name [format %.3f [at $dx]] [format %.3f $top_y]"
}

# Write the layout
select top cell
puts "hortune_comparator: $via_count vias, bounding box [box values]"
gds write $out_dir/hortune_comparator.gds
quit -noprompt
