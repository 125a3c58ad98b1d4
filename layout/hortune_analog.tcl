# hortune_analog layout

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
source $out_dir/analog_pins.tcl

# Routing levels left of the core, one m4 track per net
# Core nets keep the level of their bus, and the nets between the other blocks
# take the levels of core buses that never leave the core (inn vout v1 x vin vcm vthr vcal stepb).
set core_nets {ramp ramp thr thr nbias nbias step step rst rst az az narrow_on narrow vdd vdd vss vss}
set track_y [dict create code0 43 code1 46 code2 49 code3 52 code4 58 done 61 cmp_clk 67 cmp 70 iref 76]
dict for {net port} $core_nets {
    dict set track_y $net [lindex $block_pin(hortune_core,$port) 1]
}

# Pins on the right, led out along their core buses
set right_pins {vin vout vcm vcal vthr}

# Drivers, bottom row first: input pin and output net
set drivers {
    lcode0 code0  lcode1 code1  lcode2 code2  lcode3 code3  lcode4 code4
    ldone done  lcmp_clk cmp_clk  lrst rst  laz az  lstep step  narrow narrow_on
}

# Floorplan, in um
# The blocks hang below the core's bus channel, their pins on their top edges at block_top.
set block_top 36.0
set block_gap 6.0
set row_height 2.72
set pin_margin 2.0
set power_pitch 1.5
set output_pitch 1.5
set driver_width 3.22

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Record a vertical that meets its track, and draw it on m3
proc riser {net x y_from {width 0.8}} {
    set y [dict get $::track_y $net]
    dict lappend ::track_ends $net $x
    rect metal3 [expr {$x - $width / 2}] [expr {$y_from - 0.5}] [expr {$x + $width / 2}] [expr {$y + 0.3}]
    via via3 $x $y
}
set track_ends [dict create]

# Draw a label on a small square of metal in the top cell and make it a port
set ports {vin vout vcm vcal vthr iref narrow lcode0 lcode1 lcode2 lcode3 lcode4 lrst laz lstep lcmp_clk ldone
           cmp code0 code1 code2 code3 code4 done vdd vss}
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make [expr {[lsearch -exact $::ports $net] + 1}]
    incr ::pin_count
}
set pin_count 0

# Driver cell: tap, inv_1 and inv_2 abutted in one kit row
# The stages join on m1 at y = 1.195, where both inverters have their A and Y on li1.
proc draw_driver {} {
    load hortune_driver
    set x 0.0
    foreach cell {tapvpwrvgnd_1 inv_1 inv_2} {
        box ${x}um 0um ${x}um 0um
        getcell sky130_fd_sc_hd__$cell child 0 0
        set x [expr {$x + ($cell eq "tapvpwrvgnd_1" ? 0.46 : 1.38)}]
    }
    set y 1.195
    via mcon 0.945 $y
    via via1 0.945 $y h
    rect metal1 1.25 [expr {$y - 0.145}] 2.255 [expr {$y + 0.145}]
    via mcon 1.395 $y
    via mcon 2.11 $y
    via mcon 2.57 $y
    via via1 2.57 $y h
    paint_vias
    rect metal2 0.785 [expr {$y - 0.13}] 1.105 [expr {$y + 0.13}]
    label a c metal2
    rect metal2 2.41 [expr {$y - 0.13}] 2.73 [expr {$y + 0.13}]
    label y c metal2
    rect metal1 0.0 -0.24 0.46 0.24
    label vss c metal1
    rect metal1 0.0 2.48 0.46 2.96
    label vdd c metal1
}
set driver_a_x 0.945
set driver_y_x 2.57
set driver_pin_y 1.195

# Read the drawn blocks; device cells of equal parameters share one name and one content
gds noduplicates true
foreach block {hortune_core hortune_dac hortune_comparator} {
    gds read $out_dir/$block.gds
}

# Take each block's bounding box, in um
units microns
foreach block {hortune_core hortune_dac hortune_comparator} {
    load $block
    select top cell
    set block_box($block) [box values]
}
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
draw_driver

# Place a block by its bounding box's lower-left corner, and return its offset
proc place_block {block x_left y_bottom} {
    lassign $::block_box($block) left bottom right top
    set dx [expr {$x_left - $left}]
    set dy [expr {$y_bottom - $bottom}]
    box ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $block child 0 0
    return [list $dx $dy]
}

proc block_width {block} {
    lassign $::block_box($block) left bottom right top
    return [expr {$right - $left}]
}

proc block_height {block} {
    lassign $::block_box($block) left bottom right top
    return [expr {$top - $bottom}]
}

# Rise from every top-edge pin of a block to its track
proc rise_pins {block offset nets} {
    lassign $offset dx dy
    foreach {port net} $nets {
        lassign $::block_pin($block,$port) x y layer
        set width [expr {$port in {vdd vss} ? 2.0 : 0.8}]
        riser $net [expr {$x + $dx}] [expr {$y + $dy}] $width
    }
}

# Build
load hortune_analog

# Core at its own origin
box 0um 0um 0um 0um
getcell hortune_core child 0 0

# Blocks left of the core, right to left: comparator, DAC, driver outputs, drivers, supplies, pins
set core_left [lindex $block_box(hortune_core) 0]
set comparator_left [expr {$core_left - $block_gap - [block_width hortune_comparator]}]
set comparator_offset [place_block hortune_comparator $comparator_left [expr {$block_top - [block_height hortune_comparator]}]]
set dac_left [expr {$comparator_left - $block_gap - [block_width hortune_dac]}]
set dac_offset [place_block hortune_dac $dac_left [expr {$block_top - [block_height hortune_dac]}]]

set driver_count [expr {[llength $drivers] / 2}]
set output_left [expr {$dac_left - $block_gap - $output_pitch * ($driver_count - 1)}]
set driver_x [expr {$output_left - $output_pitch - $driver_width}]
set vdd_x [expr {$driver_x - $power_pitch}]
set vss_x [expr {$vdd_x - $power_pitch}]
set edge_x [expr {$vss_x - $power_pitch - $pin_margin}]
set driver_y [expr {$block_top - 0.4 - $driver_count * $row_height}]

# Block pins up to their tracks
rise_pins hortune_dac $dac_offset {iref iref code0 code0 code1 code1 code2 code2 code3 code3 code4 code4
    done done nbias nbias vdd vdd vss vss}
rise_pins hortune_comparator $comparator_offset {inp ramp inn thr clk cmp_clk out cmp vdd vdd vss vss}

# Driver rows, every other one flipped so that neighbours share a rail
set index 0
foreach {input output} $drivers {
    set bottom [expr {$driver_y + $index * $row_height}]
    if {$index % 2} {
        box ${driver_x}um [expr {$bottom + $row_height}]um ${driver_x}um [expr {$bottom + $row_height}]um
        getcell hortune_driver v child 0 0
        set y [expr {$bottom + $row_height - $driver_pin_y}]
    } else {
        box ${driver_x}um ${bottom}um ${driver_x}um ${bottom}um
        getcell hortune_driver child 0 0
        set y [expr {$bottom + $driver_pin_y}]
    }

    # Input from its pin at the left edge on m2
    pin $input metal2 $edge_x [expr {$y - 0.15}] [expr {$edge_x + 1.2}] [expr {$y + 0.15}]
    rect metal2 $edge_x [expr {$y - 0.15}] [expr {$driver_x + $driver_a_x}] [expr {$y + 0.15}]

    # Output on m2 to its own riser
    set x [expr {$output_left + $output_pitch * $index}]
    rect metal2 [expr {$driver_x + $driver_y_x}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    via via2 $x $y
    riser $output $x $y 0.4
    set output_x($output) $x
    incr index
}

# Join done to the DAC's pin on m2 just above the blocks
# The DAC's done riser meets only the rounding switch's gate until the m4 track is made,
# and reached a metal3 antenna ratio of 409 against 400. The jumper ties it to the driver.
set jumper_y [expr {$block_top + 1.0}]
set pin_x [expr {[lindex $block_pin(hortune_dac,done) 0] + [lindex $dac_offset 0]}]
rect metal2 [expr {$output_x(done) - 0.2}] [expr {$jumper_y - 0.16}] [expr {$pin_x + 0.2}] [expr {$jumper_y + 0.16}]
via via2 $output_x(done) $jumper_y
via via2 $pin_x $jumper_y

# Driver rails to the supply risers, VGND on even rails and VPWR on odd ones
for {set rail 0} {$rail <= $driver_count} {incr rail} {
    set y [expr {$driver_y + $rail * $row_height}]
    set x [expr {$rail % 2 ? $vdd_x : $vss_x}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.24}] $driver_x [expr {$y + 0.24}]
    via via1 $x $y h
    via via2 $x $y
}
riser vss $vss_x [expr {$driver_y + 0.3}] 1.0
riser vdd $vdd_x [expr {$driver_y + $row_height + 0.3}] 1.0

# Tracks: from the outermost riser to the core's bus, or to the left edge for a pin
set left_pins {code0 code1 code2 code3 code4 done cmp iref vdd vss}
dict for {net xs} $track_ends {
    set y [dict get $track_y $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in $left_pins} { set left $edge_x }
    if {[dict exists $core_nets $net]} {
        set right [expr {[lindex $block_pin(hortune_core,[dict get $core_nets $net]) 0] + 0.6}]
    }
    rect metal4 $left [expr {$y - 0.6}] $right [expr {$y + 0.6}]
}
paint_vias

# Right-hand pins along their core buses
set right_x [expr {[lindex $block_box(hortune_core) 2] + $pin_margin}]
foreach net $right_pins {
    lassign $block_pin(hortune_core,$net) x y
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] $right_x [expr {$y + 0.6}]
    pin $net metal4 [expr {$right_x - 1.2}] [expr {$y - 0.6}] $right_x [expr {$y + 0.6}]
}

# Left-hand pins on their tracks
foreach net $left_pins {
    set y [dict get $track_y $net]
    pin $net metal4 $edge_x [expr {$y - 0.6}] [expr {$edge_x + 1.2}] [expr {$y + 0.6}]
}

if {$pin_count != [llength $ports]} { error "drew $pin_count pins for [llength $ports] ports" }

# Write the layout and its abstract
select top cell
puts "hortune_analog: bounding box [box values]"
gds write $out_dir/hortune_analog.gds
lef write $out_dir/hortune_analog.lef -hide
quit -noprompt
