# hortune_dac layout

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

# Unit plan: unit_rows and unit_terminals
source [file join [file dirname [info script]] hortune_dac_units.tcl]

set ports {iref code0 code1 code2 code3 code4 done nbias vdd vss}

# Switch row, left to right: segment and gate
set switches {seg0 code0 seg1 code1 seg2 code2 seg3 code3 seg4 code4 round done base vdd}

# Floorplan, in um
set unit_pitch_x 5.0
set array_x 3.5
set array_y 1.8
set lane_x 57.5
set lane_pitch 1.0
set bus_pitch 0.7
set switch_x 72.0
set switch_pitch 4.5
set pair_x 85.0
set pair_y 25.0
set tail_y 10.0
set pin_height 3.0

# Unit cell, relative to its origin
# The kit's w=1 l=4 device has its gate contact on top only, narrowed to 40% so that
# the drain and source can rise past it.
set unit_drain_x -2.145
set unit_source_x 2.145
set unit_contact_top 0.345
set unit_contact_bottom -0.655
set unit_gate_top 0.735
set unit_gate_bottom 0.505
set unit_gate_half 0.83

# Tap rail below each unit row, and channel tracks above it
set rail_y -1.17
set track_y 1.0
set track_pitch 0.45

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Each device below names its own guard ring and contacts
set device_options {}

# Join terminals on a metal2 strap and take it to a metal3 lane at x = slot
proc strap {y xs slot {along v}} {
    set ends [list $slot]
    foreach x $xs {
        lappend ends $x
        via via1 $x $y $along
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.13}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.13}] [expr {$y + 0.16}]
    via via2 $slot $y
}

# Record a span of a net's metal3 lane; lanes are drawn once every span is known
proc lane {net x y} {
    dict lappend ::lanes $net [list $x $y]
}
set lanes [dict create]

# Unit array
# Each row of units has a tap rail below it for the sources and a channel of metal2
# tracks above it for drains, gates and the series units' midpoints. The tracks run
# right to one metal3 lane per net. Dummies tie their gate to their source.
proc unit_array {} {
    set size [llength $::unit_rows]
    set count [expr {$size + 2}]

    # Fill the grid, with the ring of dummies
    set kinds [dict create]
    for {set row 0} {$row < $count} {incr row} {
        for {set col 0} {$col < $count} {incr col} {
            set kind spare
            if {$row > 0 && $row <= $size && $col > 0 && $col <= $size} {
                set kind [lindex $::unit_rows [expr {$row - 1}] [expr {$col - 1}]]
            }
            dict set kinds $col,$row $kind
        }
    }

    # Order the nets on their lanes and in each channel
    set ::array_nets {}
    dict for {kind nets} $::unit_terminals {
        foreach net $nets {
            if {$net ne "vss" && $net ni $::array_nets} { lappend ::array_nets $net }
        }
    }
    set widest 1
    for {set row 0} {$row < $count} {incr row} {
        set used {}
        for {set col 0} {$col < $count} {incr col} {
            foreach net [dict get $::unit_terminals [dict get $kinds $col,$row]] {
                if {$net ne "vss" && $net ni $used} { lappend used $net }
            }
        }
        set tracks($row) {}
        foreach net $::array_nets {
            if {$net in $used} { lappend tracks($row) $net }
        }
        set widest [expr {max($widest, [llength $tracks($row)])}]
    }

    # Row pitch from the busiest channel: its top via clears the next tap rail
    set pitch [expr {$::track_y + ($widest - 1) * $::track_pitch + 0.13 + 0.14 - $::rail_y + 0.115}]
    set pitch [expr {ceil($pitch * 20.0) / 20.0}]

    set left [expr {$::array_x - 3.0}]
    set right [expr {$::array_x + ($count - 1) * $::unit_pitch_x + 3.0}]

    for {set row 0} {$row < $count} {incr row} {
        set y [expr {$::array_y + $row * $pitch}]
        for {set col 0} {$col < $count} {incr col} {
            set x [expr {$::array_x + $col * $::unit_pitch_x}]
            device sky130_fd_pr__nfet_01v8 $x $y w 1 l 4 nf 1 guard 0 botc 0 polycov 40 viagate 40
            lassign [dict get $::unit_terminals [dict get $kinds $col,$row]] drain gate source

            # Sources and drains on vss go down to the rail, others up to their track
            foreach net [list $drain $source] dx [list $::unit_drain_x $::unit_source_x] {
                set sx [expr {$x + $dx}]
                if {$net eq "vss"} {
                    rect metal1 [expr {$sx - 0.115}] [expr {$y + $::rail_y}] [expr {$sx + 0.115}] \
                        [expr {$y + $::unit_contact_bottom}]
                } else {
                    set ty [track $y $tracks($row) $net]
                    rect metal1 [expr {$sx - 0.115}] [expr {$y + $::unit_contact_top - 0.1}] [expr {$sx + 0.115}] $ty
                    via via1 $sx $ty h
                    lappend reach($row,$net) $sx
                }
            }

            # Gate up to its track, or a dummy's gate across to its source
            if {$gate eq "vss"} {
                set sx [expr {$x + $::unit_source_x}]
                rect metal1 [expr {$x + $::unit_gate_half - 0.1}] [expr {$y + $::unit_gate_bottom}] \
                    [expr {$sx + 0.115}] [expr {$y + $::unit_gate_top}]
                rect metal1 [expr {$sx - 0.115}] [expr {$y + $::unit_contact_top - 0.1}] \
                    [expr {$sx + 0.115}] [expr {$y + $::unit_gate_top}]
            } else {
                set ty [track $y $tracks($row) $gate]
                rect metal1 [expr {$x - 0.16}] [expr {$y + $::unit_gate_top - 0.1}] [expr {$x + 0.16}] $ty
                via via1 $x $ty h
                lappend reach($row,$gate) $x
            }
        }

        # Tracks run right to their lanes
        foreach net $tracks($row) {
            set ty [track $y $tracks($row) $net]
            set lx [lane_x $net]
            rect metal2 [expr {[tcl::mathfunc::min {*}$reach($row,$net)] - 0.16}] [expr {$ty - 0.13}] \
                [expr {$lx + 0.2}] [expr {$ty + 0.13}]
            via via2 $lx $ty
            lane $net $lx $ty
        }
    }

    # Tap rails below every row and above the top one, joined at both ends
    for {set row 0} {$row <= $count} {incr row} {
        set ry [expr {$::array_y + $row * $pitch + $::rail_y}]
        box [grid $left]um [grid [expr {$ry - 0.085}]]um [grid $right]um [grid [expr {$ry + 0.085}]]um
        sky130::subconn_draw
        sky130::mcon_draw
    }
    set bottom [expr {$::array_y + $::rail_y}]
    set ::array_top [expr {$::array_y + $count * $pitch + $::rail_y}]
    foreach x [list $left $right] {
        rect metal1 [expr {$x - 0.2}] [expr {$bottom - 0.115}] [expr {$x + 0.2}] [expr {$::array_top + 0.115}]
    }

    # Take vss up from the top rail at the right end
    via via1 $right $::array_top h
    via via2 $right $::array_top
    lane vss $right $::array_top
}

proc track {y nets net} {
    return [expr {$y + $::track_y + [lsearch -exact $nets $net] * $::track_pitch}]
}

proc lane_x {net} {
    return [expr {$::lane_x + [lsearch -exact $::array_nets $net] * $::lane_pitch}]
}

# Switch row
# Drains share a strap above the centre line and the guard rings one below; each
# source and gate has its own lane.
proc switch_row {} {
    set y $::switch_y
    set contact [expr {(0.15 + 0.29) / 2.0}]
    set gate_y [expr {$y + 0.5 + 0.275}]
    set ring_y [expr {$y - 0.5 - 0.785}]
    set drains {}
    set rings {}
    set index 0
    foreach {source gate} $::switches {
        set x [expr {$::switch_x + $index * $::switch_pitch}]
        device sky130_fd_pr__nfet_01v8 $x $y w 1 l 0.15 nf 1 guard 1 viagt 100 viagb 100

        # Grow the unused bottom gate contact's metal to the minimum area
        set pad_y [expr {2 * $y - $gate_y}]
        rect metal1 [expr {$x - 0.145}] [expr {$pad_y - 0.205}] [expr {$x + 0.145}] [expr {$pad_y + 0.115}]

        lappend drains [expr {$x - $contact}]
        lappend rings $x
        strap [expr {$y - 0.3}] [list [expr {$x + $contact}]] [expr {$x + 1.2}]
        lane $source [expr {$x + 1.2}] [expr {$y - 0.3}]
        if {$gate eq "vdd"} {
            strap $gate_y [list $x] $::vdd_x h
            lane vdd $::vdd_x $gate_y
        } else {
            strap $gate_y [list $x] [expr {$x - 2.0}] h
            lane $gate [expr {$x - 2.0}] $gate_y
        }
        incr index
    }
    strap [expr {$y + 0.3}] $drains $::sum_x
    lane sum $::sum_x [expr {$y + 0.3}]
    strap $ring_y $rings $::vss_right_x h
    lane vss $::vss_right_x $ring_y
}

# Summing diode and copy: fingers of w=6, drains in the order copy, sum, copy, copy, sum, copy
# between a dummy finger at each end, so both centroids sit on the middle finger.
proc mirror_pair {} {
    set x $::pair_x
    set y $::pair_y
    set pitch 2.29
    set fingers 14
    device sky130_fd_pr__pfet_01v8 $x $y w 6 l 2 nf $fingers guard 1 viagt 100 viagb 100

    set drain_nets {copy sum copy copy sum copy}
    set sources {}
    set sums {}
    set copies {}
    # Sources and the dummies' outer ends go to vdd
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x + ($k - $fingers / 2) * $pitch}]
        if {$k % 2 || $k == 0 || $k == $fingers} {
            lappend sources $sx
        } elseif {[lindex $drain_nets [expr {$k / 2 - 1}]] eq "sum"} {
            lappend sums $sx
        } else {
            lappend copies $sx
        }
    }
    set gates {}
    for {set k 1} {$k < $fingers - 1} {incr k} {
        lappend gates [expr {$x + ($k - $fingers / 2 + 0.5) * $pitch}]
    }

    # Tie each dummy's bottom gate contact to the ring below it
    foreach k [list 0 [expr {$fingers - 1}]] {
        set gx [expr {$x + ($k - $fingers / 2 + 0.5) * $pitch}]
        rect metal1 [expr {$gx - 0.3}] [expr {$y - 3.83}] [expr {$gx + 0.3}] [expr {$y - 3.32}]
    }

    strap [expr {$y + 3.32}] $gates $::sum_x h
    strap [expr {$y + 1.5}] $sums $::sum_x
    strap $y $sources $::vdd_x
    strap [expr {$y - 1.5}] $copies $::nbias_x
    strap [expr {$y + 3.83}] [list [expr {$x + 16.0}]] $::vdd_x h
    lane sum $::sum_x [expr {$y + 1.5}]
    lane vdd $::vdd_x $y
    lane nbias $::nbias_x [expr {$y - 1.5}]
}

# Tail-bias diode: w=128 as 8 fingers of 16, as in each transconductor's tail
proc tail_diode {} {
    set x $::pair_x
    set y $::tail_y
    set pitch 2.29
    device sky130_fd_pr__nfet_01v8 $x $y w 16 l 2 nf 8 guard 1 viagt 100 viagb 100
    set drains {}
    set sources {}
    set gates {}
    for {set k 0} {$k <= 8} {incr k} {
        set sx [expr {$x + ($k - 4) * $pitch}]
        if {$k % 2} { lappend sources $sx } else { lappend drains $sx }
        if {$k < 8} { lappend gates [expr {$sx + $pitch / 2.0}] }
    }
    strap [expr {$y + 8.275}] $gates $::nbias_x h
    strap [expr {$y + 3}] $drains $::nbias_x
    strap [expr {$y - 3}] $sources $::vss_right_x
    strap [expr {$y - 8.785}] [list [expr {$x + 9.0}]] $::vss_right_x h
    lane nbias $::nbias_x [expr {$y + 3}]
    lane vss $::vss_right_x [expr {$y - 8.785}]
}

# Build
load hortune_dac

# Lanes right of the mirror pair; nbias, vdd and vss rise on them to their pins
set sum_x [expr {$pair_x + 17.6}]
set nbias_x [expr {$pair_x + 18.8}]
set vdd_x [expr {$pair_x + 22.3}]
set vss_right_x [expr {$pair_x + 25.8}]

unit_array

# Channel of metal2 buses above the array, which joins the array's lanes to the switch row
set bus_nets [concat vss [lmap {source gate} $switches { set source }]]
set bus_y [expr {$array_top + 1.0}]
set switch_y [expr {$bus_y - 1.6}]

switch_row
mirror_pair
tail_diode

foreach net $bus_nets {
    set y [expr {$bus_y + [lsearch -exact $bus_nets $net] * $bus_pitch}]
    set xs [lsort -unique -real [lmap span [dict get $lanes $net] { lindex $span 0 }]]
    foreach x $xs {
        via via2 $x $y
        lane $net $x $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
}
set top [expr {$bus_y + [llength $bus_nets] * $bus_pitch + $pin_height + 0.5}]

# Take each port's rightmost lane up to its pin on the top edge
set number 0
foreach net $ports {
    set x [tcl::mathfunc::max {*}[lmap span [dict get $lanes $net] { lindex $span 0 }]]
    lane $net $x [expr {$top - 1.0}]
    set half [expr {$net in {vdd vss} ? 1.0 : 0.4}]
    rect metal3 [expr {$x - $half}] [expr {$top - $pin_height}] [expr {$x + $half}] $top
    label $net c metal3
    port make [incr number]
    lappend pins "hortune_dac: pin $net [format %.3f $x] [format %.3f $top]"
}

# Draw each lane between its lowest and highest spans
dict for {net spans} $lanes {
    set columns [dict create]
    foreach span $spans {
        lassign $span x y
        dict lappend columns $x $y
    }
    dict for {x ys} $columns {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
}

paint_vias

# Write the layout
foreach line $pins { puts $line }
select top cell
puts "hortune_dac: $via_count vias, bounding box [box values]"
gds write $out_dir/hortune_dac.gds
quit -noprompt
