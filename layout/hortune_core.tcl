# hortune_core layout

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

# Capacitor array, interior slots
# One word per MIM unit, bottom row first (next to the routing channel).
# A unit changes net by changing its word; spare slots are drawn as dummies.
# A column may hold the top plates of two nets at most, and the bottom plates of
# one net besides vss, which has one m5 track at the column's right.
set cap_rows {
    {spare C1    C2    C1    spare Caz   Cthr  C1b   C1b   C2b}
    {C1    C1    C2    C1    Crep  Caz   Cthr  C1b   C1b   C2b}
    {spare C1    C2    C1    Crep  Caz   spare C1b   C1b   C2b}
    {C1b   C1    C2    C1    spare Caz   spare C1b   C1b   C2b}
}
set plates {
    C1    {v1 vss}
    C2    {vout vss}
    C1b   {v1 c1b}
    C2b   {vout c2b}
    Crep  {ramp vss}
    Caz   {inn x}
    Cthr  {thr vss}
    spare {vss vss}
    dummy {vss vss}
}

# Routing channel, one m4 bus per net, lowest first
# The filter and replica nets come first, for the shortest verticals.
set buses {ramp inn vout v1 x thr vin vcm nbias vthr vcal step stepb rst az enb1 enb2 enb3 enb4 enb5 narrow c1b c2b vdd vss}
set ports {vin vout vcm vcal vthr ramp thr rst az step nbias narrow vdd vss}

# Transconductor device sizes, in um: tail length, pair and mirror finger width and length
set tail_l 2
set pair_w 2.5
set pair_l 5
set load_w 10
set load_l 1.5

# Floorplan, in um
set channel_y 40.0
set bus_pitch 3.0
set ota_pitch 40.0
set switch_x 290.0
set switch_pitch 4.5
set switch_y 28.0
set unit_side 23.1
set unit_pitch_x 33.0
set unit_pitch_y 25.0
set array_x 70.0
set array_y 127.0

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

proc bus_y {net} { return [expr {$::channel_y + $::bus_pitch * [lsearch -exact $::buses $net]}] }

# Record a point where a vertical meets its bus
proc tap_bus {net x layer} {
    dict lappend ::bus_taps $net $x
    via [expr {$layer eq "metal3" ? "via3" : "via4"}] $x [bus_y $net]
}
set bus_taps [dict create]

# Draw straps and their m3 verticals for one column
# Each strap is {group net y via_xs along}; straps of one group share a vertical at
# the group's slot, and a strap with no via_xs is a stack onto a guard ring.
proc route_column {x0 slots straps} {
    set spans [dict create]
    foreach strap $straps {
        lassign $strap group net y xs along
        set slot [expr {$x0 + [dict get $slots $group]}]
        set ends [list $slot]
        foreach x $xs {
            lappend ends [expr {$x0 + $x}]
            via via1 [expr {$x0 + $x}] $y $along
        }
        if {$xs eq {}} { via via1 $slot $y h }
        rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.13}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$ends] + 0.13}] [expr {$y + 0.16}]
        via via2 $slot $y
        dict lappend spans [list $group $net] $y
    }
    dict for {key ys} $spans {
        lassign $key group net
        set slot [expr {$x0 + [dict get $slots $group]}]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $::buses} {
            set high [bus_y $net]
            tap_bus $net $slot metal3
        }
        rect metal3 [expr {$slot - 0.2}] [expr {$low - 0.2}] [expr {$slot + 0.2}] [expr {$high + 0.2}]
    }
}

# Transconductor column
# tail: w=128 as 8 fingers; pair: ABBA fingers of 2.5 um; mirror: ABBA fingers of 10 um
# Contacts sit one finger pitch (l + 0.29) apart, and gate straps clear the
# diffusion by 0.275 (nfet) or 0.32 (pfet).
proc ota {x0 inp inn out {dummy 0}} {
    set tail_y 0.0
    set pair_y 14.5
    set load_y 27.5
    set tail_pitch [expr {$::tail_l + 0.29}]
    set pair_pitch [expr {$::pair_l + 0.29}]
    set load_pitch [expr {$::load_l + 0.29}]
    set pair_half [expr {$::pair_w / 2.0}]
    set load_half [expr {$::load_w / 2.0}]
    device sky130_fd_pr__nfet_01v8 $x0 $tail_y w 16 l $::tail_l nf 8
    device sky130_fd_pr__nfet_01v8_lvt $x0 $pair_y w $::pair_w l $::pair_l nf 4
    device sky130_fd_pr__pfet_01v8 $x0 $load_y w $::load_w l $::load_l nf 4

    set drains {}
    set sources {}
    set gates {}
    foreach k {0 1 2 3 4 5 6 7 8} {
        if {$k % 2} { lappend sources [expr {($k - 4) * $tail_pitch}] } else { lappend drains [expr {($k - 4) * $tail_pitch}] }
        if {$k < 8} { lappend gates [expr {($k - 3.5) * $tail_pitch}] }
    }
    set straps [list \
        [list tail tail [expr {$tail_y + 3}] $drains v] \
        [list vss vss [expr {$tail_y - 3}] $sources v] \
        [list nbias nbias [expr {$tail_y + 8.275}] $gates h] \
        [list vss vss [expr {$tail_y + 8.785}] {} h] \
        [list out out [expr {$pair_y + 0.6 * $pair_half}] {0} v] \
        [list tail tail $pair_y [list -$pair_pitch $pair_pitch] v] \
        [list mirror mirror [expr {$pair_y - 0.6 * $pair_half}] [list [expr {-2 * $pair_pitch}] [expr {2 * $pair_pitch}]] v] \
        [list inp inp [expr {$pair_y + $pair_half + 0.275}] [list [expr {-1.5 * $pair_pitch}] [expr {1.5 * $pair_pitch}]] h] \
        [list inn inn [expr {$pair_y - $pair_half - 0.275}] [list [expr {-0.5 * $pair_pitch}] [expr {0.5 * $pair_pitch}]] h] \
        [list vss vss [expr {$pair_y + $pair_half + 0.785}] {} h] \
        [list out_load out [expr {$load_y + 2}] {0} v] \
        [list vdd vdd $load_y [list -$load_pitch $load_pitch] v] \
        [list mirror_load mirror [expr {$load_y - 2}] [list [expr {-2 * $load_pitch}] [expr {2 * $load_pitch}]] v] \
        [list mirror_load mirror [expr {$load_y + $load_half + 0.32}] \
            [lmap k {-1.5 -0.5 0.5 1.5} {expr {$k * $load_pitch}}] h] \
        [list vdd vdd [expr {$load_y + $load_half + 0.83}] {} h] \
    ]
    set slots {vss -5 vdd 1 out 5 inp -6 inn -7 nbias -8 tail 3 mirror -3}

    # Tie a dummy's NMOS terminals to vss and its PMOS terminals to vdd
    set names [dict create tail "g[incr ::ota_count]_tail" mirror "g${::ota_count}_mirror" \
        out $out inp $inp inn $inn nbias nbias vss vss vdd vdd]
    set routed {}
    foreach strap $straps {
        lassign $strap group net y xs along
        if {$dummy} {
            set group [expr {$group in {vdd out_load mirror_load} ? "vdd" : "vss"}]
            set net $group
        } else {
            set group [string map {_load ""} $group]
            set net [dict get $names $net]
        }
        lappend routed [list $group $net $y $xs $along]
    }
    route_column $x0 $slots $routed
}
set ota_count 0

# Switch column: one device with gate, drain, body and source verticals
proc switch_device {x0 model w l drain gate source body} {
    set polarity [string index [string map {sky130_fd_pr__ ""} $model] 0]
    set gate_y [expr {$::switch_y + $w / 2.0 + ($polarity eq "p" ? 0.32 : 0.275)}]
    set ring_y [expr {$::switch_y + $w / 2.0 + ($polarity eq "p" ? 0.83 : 0.785)}]
    set contact [expr {($l + 0.29) / 2.0}]
    device $model $x0 $::switch_y w $w l $l

    # Grow the unused bottom gate contact's metal to the minimum area
    set pad_y [expr {2 * $::switch_y - $gate_y}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$pad_y - 0.205}] [expr {$x0 + 0.145}] [expr {$pad_y + 0.115}]
    route_column $x0 {gate -2.0 drain -1.2 body 0.0 source 1.2} [list \
        [list drain $drain $::switch_y [list -$contact] v] \
        [list source $source $::switch_y [list $contact] v] \
        [list gate ${gate}_stub $gate_y {0} h] \
        [list body $body $ring_y {} h] \
    ]

    # Hop the gate's vertical over a gap on m4 just above its contact
    # A small gate on an unbroken m3 vertical to the bus exceeds the metal3 antenna ratio
    # of 400 (1458 for the az inverter's nfet), since the driver joins the net only on m4.
    set slot [expr {$x0 - 2.0}]
    set hop_y [expr {$gate_y + 0.6}]
    set rise_y [expr {$hop_y + 1.0}]
    rect metal3 [expr {$slot - 0.2}] [expr {$gate_y - 0.2}] [expr {$slot + 0.2}] [expr {$hop_y + 0.2}]
    via via3 $slot $hop_y
    rect metal4 [expr {$slot - 0.2}] [expr {$hop_y - 0.2}] [expr {$slot + 0.2}] [expr {$rise_y + 0.2}]
    via via3 $slot $rise_y
    rect metal3 [expr {$slot - 0.2}] [expr {$rise_y - 0.2}] [expr {$slot + 0.2}] [expr {[bus_y $gate] + 0.2}]
    tap_bus $gate $slot metal3
}

# Transmission gate: enable inverter and switch pair
proc tgate {x0 index a b en} {
    set enb enb$index
    set pitch $::switch_pitch
    switch_device $x0 sky130_fd_pr__nfet_01v8 0.42 0.15 $enb $en vss vss
    switch_device [expr {$x0 + $pitch}] sky130_fd_pr__pfet_01v8 0.84 0.15 $enb $en vdd vdd
    switch_device [expr {$x0 + 2 * $pitch}] sky130_fd_pr__nfet_01v8_lvt 1 0.15 $a $en $b vss
    switch_device [expr {$x0 + 3 * $pitch}] sky130_fd_pr__pfet_01v8_lvt 2 0.35 $a $enb $b vdd
}

# MIM array
# Units of equal bottom net are joined on m3; other bottoms and every top plate
# go down to the channel on m5.
proc unit_center {col row} {
    return [list [expr {$::array_x + $col * $::unit_pitch_x}] [expr {$::array_y + $row * $::unit_pitch_y}]]
}

proc cap_array {} {
    set cols [expr {[llength [lindex $::cap_rows 0]] + 2}]
    set rows [expr {[llength $::cap_rows] + 2}]
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $::unit_side l $::unit_side]
    set edge [expr {$::unit_side / 2.0}]
    set gap [expr {$edge + 1.02}]

    # Fill the grid, with the ring of dummies
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set kind dummy
            if {$row > 0 && $row < $rows - 1 && $col > 0 && $col < $cols - 1} {
                set kind [lindex $::cap_rows [expr {$row - 1}] [expr {$col - 1}]]
            }
            set nets($col,$row) [dict get $::plates $kind]
        }
    }

    # Place units and tie dummy plates together
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            lassign [unit_center $col $row] x y
            box ${x}um ${y}um ${x}um ${y}um
            getcell $unit child 0 0
            lassign $nets($col,$row) top bottom
            if {$top eq $bottom} {
                rect metal4 [expr {$x + $edge - 1.0}] [expr {$y - 5}] [expr {$x + $edge + 0.5}] [expr {$y + 5}]
            }
            if {$col + 1 < $cols && $bottom eq [lindex $nets([expr {$col + 1}],$row) 1]} {
                rect metal3 [expr {$x + $edge + 0.9}] [expr {$y - 5}] [expr {$x + $::unit_pitch_x - $edge - 0.9}] [expr {$y + 5}]
            }
            if {$row + 1 < $rows && $bottom eq [lindex $nets($col,[expr {$row + 1}]) 1]} {
                rect metal3 [expr {$x - 5}] [expr {$y + $edge + 0.15}] [expr {$x + 5}] [expr {$y + $::unit_pitch_y - $edge - 0.15}]
            }
        }
    }

    # Run top plates and odd bottoms down to their buses
    # Top plates reach m5 lanes in the gap left of their column, so that no lane
    # passes over a plate.
    set ground_taps [list 0 [expr {$cols - 1}]]
    for {set col 0} {$col < $cols} {incr col} {
        set reach [dict create]
        set lanes {}
        set bottoms {}
        for {set row 0} {$row < $rows} {incr row} {
            lassign [unit_center $col $row] x y
            lassign $nets($col,$row) top bottom
            if {$top ne $bottom} {
                if {$top ni $lanes} { lappend lanes $top }
                if {[llength $lanes] > 2} { error "column $col holds the top plates of more than two nets" }
                set lane [expr {$x - 14.4 - 3.2 * [lsearch -exact $lanes $top]}]
                set stub_y [expr {$y + 8.0}]
                rect metal4 [expr {$lane - 0.6}] [expr {$stub_y - 0.6}] [expr {$x - $edge + 0.1}] [expr {$stub_y + 0.6}]
                via via4 $lane $stub_y
                dict set reach $top $lane $stub_y
            }
            if {$bottom ne "vss" && $bottom ni $bottoms} {
                lappend bottoms $bottom
                if {[llength $bottoms] > 1} { error "column $col holds the bottom plates of more than one net besides vss" }
            }
            if {$bottom ne "vss" || ($row == 0 && $col in $ground_taps)} {
                rect metal4 [expr {$x + $edge + 0.43}] [expr {$y - 0.59}] [expr {$x + $edge + 1.61}] [expr {$y + 0.59}]
                via via4 [expr {$x + $gap}] $y
                dict set reach $bottom [expr {$x + $gap}] $y
            }
        }
        dict for {net ends} $reach {
            dict for {track high} $ends {
                rect metal5 [expr {$track - 0.8}] [expr {[bus_y $net] - 0.8}] [expr {$track + 0.8}] [expr {$high + 0.8}]
                tap_bus $net $track metal5
            }
        }
    }
}

# Build
load hortune_core

for {set index 0} {$index < 7} {incr index} {
    set x [expr {20.0 + $index * $ota_pitch}]
    switch $index {
        0 - 6 { ota $x vss vss vss 1 }
        1 { ota $x vin vcm v1 }
        2 { ota $x vcm vout v1 }
        3 { ota $x v1 vcm vout }
        4 { ota $x vcm vout vout }
        5 { ota $x vcm inn ramp }
    }
}

set x $switch_x
foreach {index a b en} {
    1 ramp inn  az
    2 ramp vcm  rst
    3 inn  vcm  rst
    4 thr  vthr rst
    5 thr  vthr az
} {
    tgate $x $index $a $b $en
    set x [expr {$x + 4 * $switch_pitch}]
}
foreach {model w l drain gate source body} {
    sky130_fd_pr__nfet_01v8     2  0.15 stepb step  vss  vss
    sky130_fd_pr__pfet_01v8     4  0.15 stepb step  vdd  vdd
    sky130_fd_pr__nfet_01v8_lvt 8  0.15 x     stepb vcm  vss
    sky130_fd_pr__pfet_01v8_lvt 16 0.35 x     step  vcm  vdd
    sky130_fd_pr__nfet_01v8_lvt 8  0.15 x     step  vcal vss
    sky130_fd_pr__pfet_01v8_lvt 16 0.35 x     stepb vcal vdd
    sky130_fd_pr__nfet_01v8     10 0.15 c1b   narrow vss vss
    sky130_fd_pr__nfet_01v8     4  0.15 c2b   narrow vss vss
} {
    switch_device $x $model $w $l $drain $gate $source $body
    set x [expr {$x + $switch_pitch}]
}

cap_array

# Draw each bus between its outermost taps
dict for {net xs} $bus_taps {
    set y [bus_y $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.6, $left + 4.0)}]
    rect metal4 $left [expr {$y - 0.6}] $right [expr {$y + 0.6}]
    set bus_left($net) $left
}

paint_vias

# Label the ports on their buses
set number 0
foreach net $ports {
    set y [bus_y $net]
    rect metal4 $bus_left($net) [expr {$y - 0.6}] [expr {$bus_left($net) + 1.2}] [expr {$y + 0.6}]
    label $net c metal4
    port make [incr number]
}

# Write the layout
select top cell
puts "hortune_core: $via_count vias, bounding box [box values]"
gds write $out_dir/hortune_core.gds
quit -noprompt
