# Bandgap core layout

set netlist_path cells/bandgap_core.spice
if {[info exists env(CORE_NETLIST)]} {set netlist_path $env(CORE_NETLIST)}
set gds_path build/layout/bandgap_core.gds
if {[info exists env(CORE_GDS)]} {set gds_path $env(CORE_GDS)}

# Rows of resistor families, left to right
# The string runs backwards from e2 beside the pnp array to eb beside R2b, so that
# e2 and eb, which the loop charges slowly at start-up, stay short.
set row_rules {
    reverse {rtop rs rb}
    interleave {r2b r2a}
    sequence {r3}
}

# Pitches and gaps in um
set pnp_pitch 6.44
set pnp_size 6.70
set device_gap 0.6
set row_gap 2.0
set local_pitch 0.8
set global_pitch 1.0
set ring_margin 1.5
set stub_width 0.3

# Geometry helpers
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hline {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vline {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc place {device name x y args} {
    box position [grid $x]um [grid $y]um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set scale [cif scale out]
    return [lmap value [box values] {expr {$value * $scale}}]
}

proc put_label {net index layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
}

# Read the netlist
proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [lindex [split $line "$"] 0]]
        set head [string tolower [lindex $words 0]]
        if {$head eq "" || [string index $head 0] eq "*"} continue
        if {$head eq ".subckt" && [string tolower [lindex $words 1]] eq "bandgap_core"} {
            set ports [string tolower [lrange $words 2 end]]
            set inside 1
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $head 0] eq "x"} {
            set nodes {}
            set type ""
            set length 0
            foreach word [lrange $words 1 end] {
                if {[regexp -nocase {^l=([0-9.e+-]+)u?$} $word -> value]} {
                    set length $value
                } elseif {[regexp -nocase {^m=(.*)$} $word -> value] && $value != 1} {
                    error "$head has m=$value; repeat the instance instead"
                } elseif {[string match -nocase sky130_fd_pr__* $word]} {
                    set type $word
                } elseif {$type eq "" && ![string match *=* $word]} {
                    lappend nodes [string tolower $word]
                }
            }
            lappend devices [dict create name $head type $type nodes $nodes length $length]
        }
    }
    if {$ports eq ""} {error "no bandgap_core subcircuit in $path"}
    return [list $ports $devices]
}

puts "bandgap_core.tcl: reading $netlist_path"
lassign [read_netlist $netlist_path] ports devices

# Sort devices into pnps and resistor families
set pnps {}
set families [dict create]
foreach device $devices {
    set type [dict get $device type]
    if {[string match *pnp* $type]} {
        lappend pnps $device
    } elseif {[string match *res_* $type]} {
        if {[lindex [dict get $device nodes] 2] ne "vss"} {
            error "[dict get $device name] body is not on vss"
        }
        regexp {^x([^_]+)} [dict get $device name] -> family
        dict lappend families $family $device
    } else {
        error "no drawing rule for [dict get $device name] ($type)"
    }
}
set placed {}
foreach {mode names} $row_rules {lappend placed {*}$names}
foreach family [dict keys $families] {
    if {[lsearch -exact $placed $family] < 0} {
        puts "bandgap_core.tcl: family $family gets a row of its own"
        lappend row_rules sequence [list $family]
    }
}

# Order each row, with a dummy at each end
set rows {}
foreach {mode names} $row_rules {
    set members {}
    foreach family $names {
        if {[dict exists $families $family]} {lappend members [dict get $families $family]}
    }
    if {$members eq ""} continue
    set order {}
    if {$mode eq "sequence"} {
        set order [concat {*}$members]
    } elseif {$mode eq "reverse"} {
        set order [lreverse [concat {*}$members]]
    } else {
        for {set index 0} {[llength $order] < [llength [concat {*}$members]]} {incr index} {
            foreach list $members {
                if {$index < [llength $list]} {lappend order [lindex $list $index]}
            }
        }
    }
    set label [join $names _]
    foreach {end source} [list left [lindex $order 0] right [lindex $order end]] {
        set dummy [dict replace $source name xdummy_${label}_$end nodes {vss vss vss}]
        if {$end eq "left"} {set order [linsert $order 0 $dummy]} else {lappend order $dummy}
    }
    lappend rows $label $order
}

load bandgap_core
drc off
box values 0 0 0 0

# Collect the terminals of each net as {block side x y}
set terminals [dict create]
proc add_terminal {net block side x y} {
    global terminals
    dict lappend terminals $net [list $block $side $x $y]
}

# Place the pnp array, the unit alone on its emitter net at the centre
set emitter_nets [dict create]
foreach device $pnps {
    dict lappend emitter_nets [lindex [dict get $device nodes] 2] $device
}
set centre {}
set outer {}
dict for {net units} $emitter_nets {
    if {[llength $units] == 1 && $centre eq ""} {set centre [lindex $units 0]} else {lappend outer {*}$units}
}
if {$centre eq "" || [llength $outer] != 8} {error "the pnp array needs one centre unit and eight around it"}
set slots {{0 0} {1 0} {2 0} {0 1} {2 1} {0 2} {1 2} {2 2}}
set array_x 0.0
set array_top 0.0
set array_y [expr {$array_top - 2 * $pnp_pitch - $pnp_size}]
set units [dict create]
foreach device [concat [list $centre] $outer] slot [concat {{1 1}} $slots] {
    lassign $slot column row
    set x [expr {$array_x + $column * $pnp_pitch}]
    set y [expr {$array_y + $row * $pnp_pitch}]
    lassign [dict get $device nodes] collector base emitter
    if {$collector ne "vss" || $base ne "vss"} {error "[dict get $device name]: collector and base must be on vss"}
    place [dict get $device type] [dict get $device name] $x $y
    dict set units $slot [list $emitter [expr {$x + $pnp_size / 2}] [expr {$y + $pnp_size / 2}]]

    # Tie the base ring to the collector ring in li
    rect li [expr {$x + 0.13}] [expr {$y + 3.2}] [expr {$x + 1.305}] [expr {$y + 3.5}]
}

# Strap neighbouring emitters on one net in metal1
dict for {slot unit} $units {
    lassign $slot column row
    lassign $unit net x y
    foreach {step_x step_y} {1 0 0 1} {
        set neighbour [list [expr {$column + $step_x}] [expr {$row + $step_y}]]
        if {![dict exists $units $neighbour]} continue
        lassign [dict get $units $neighbour] other other_x other_y
        if {$other ne $net} continue
        if {$step_x} {hline metal1 $x $other_x $y 1.0} else {vline metal1 $x $y $other_y 1.0}
    }
}

# Tie the left collector rings to the guard ring in li
set ring_left [expr {$array_x - $ring_margin}]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$array_y + $row * $pnp_pitch}]
    rect li [expr {$ring_left - 0.085}] [expr {$y + 3.2}] [expr {$array_x + 0.4}] [expr {$y + 3.5}]
}

# Place the resistor rows, tops aligned at y = 0
set x [expr {$array_x + 3 * $pnp_pitch + ($pnp_size - $pnp_pitch) + $row_gap}]
set row_extents [dict create]
foreach {label order} $rows {
    set sides [dict create]
    set row_left $x
    set row_bottom 0.0
    foreach device $order {
        set type [dict get $device type]
        set length [dict get $device length]
        regexp {_([0-9])p([0-9]+)$} $type -> whole fraction
        set width "$whole.$fraction"
        if {$length < 0.5} {
            puts "bandgap_core.tcl: [dict get $device name] l=$length is below the generator's 0.5 um minimum"
        }
        lassign [place $type [dict get $device name] $x 0 l $length w $width guard 0] left bottom right top
        move s [grid $top]um
        set bottom [expr {$bottom - $top}]
        set top 0.0
        set top_head [expr {$top - 1.08}]
        set bottom_head [expr {$bottom + 1.08}]
        set centre_x [expr {($left + $right) / 2}]
        set row_bottom [expr {min($row_bottom, $bottom)}]

        # Keep a net on the side where it already sits in this row
        lassign [dict get $device nodes] first second
        if {[string match xdummy_* [dict get $device name]]} {
            set up vss
            set down vss
        } elseif {[dict exists $sides $first]} {
            if {[dict get $sides $first] eq "top"} {lassign [list $first $second] up down} else {lassign [list $second $first] up down}
        } elseif {[dict exists $sides $second]} {
            if {[dict get $sides $second] eq "top"} {lassign [list $second $first] up down} else {lassign [list $first $second] up down}
        } else {
            lassign [list $first $second] up down
        }
        if {![string match xdummy_* [dict get $device name]]} {
            if {![dict exists $sides $up]} {dict set sides $up top}
            if {![dict exists $sides $down]} {dict set sides $down bottom}
        }
        add_terminal $up $label top $centre_x $top_head
        add_terminal $down $label bottom $centre_x $bottom_head
        set x [expr {$right + $device_gap}]
    }
    dict set row_extents $label [list $row_left [expr {$x - $device_gap}] $row_bottom]
    set x [expr {$x - $device_gap + $row_gap}]
}
set rows_right [expr {$x - $row_gap}]

# Sort nets into global ones and those local to a row side
set global_nets [dict create]
set local_nets [dict create]
dict for {net list} $terminals {
    set blocks [lsort -unique [lmap terminal $list {lindex $terminal 0}]]
    set sides [lsort -unique [lmap terminal $list {lindex $terminal 1}]]
    if {$net eq "vss" || [llength $blocks] > 1 || [llength $sides] > 1} {
        dict set global_nets $net $sides
    } elseif {[llength $list] > 1} {
        dict set local_nets $net [list [lindex $blocks 0] [lindex $sides 0]]
    }
}

# Take each pnp emitter net out on the side where its resistors sit
dict for {net units_on_net} $emitter_nets {
    set side top
    if {[dict exists $terminals $net]} {
        set side [lindex [dict get $terminals $net] 0 1]
    }
    set best {}
    dict for {slot unit} $units {
        if {[lindex $unit 0] ne $net} continue
        lassign $slot column row
        set key [expr {$side eq "top" ? 10 * $column + $row : 10 * $column - $row}]
        if {$best eq "" || $key > [lindex $best 0]} {set best [list $key [lindex $unit 1] [lindex $unit 2]]}
    }
    lassign $best key unit_x unit_y
    via1 $unit_x $unit_y
    add_terminal $net pnp $side $unit_x $unit_y
    if {![dict exists $global_nets $net]} {dict set global_nets $net $side}
    if {[lsearch [dict get $global_nets $net] $side] < 0} {dict lappend global_nets $net $side}
}

# Assign local tracks, one per net span that overlaps another
set local_tracks [dict create]
set track_counts [dict create]
foreach {label order} $rows {
    foreach side {top bottom} {
        set spans {}
        dict for {net place} $local_nets {
            if {$place ne [list $label $side]} continue
            set xs [lmap terminal [dict get $terminals $net] {lindex $terminal 2}]
            lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
        }
        set ends {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high net
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $low - 1.0} {incr track}
            if {$track < [llength $ends]} {lset ends $track $high} else {lappend ends $high}
            dict set local_tracks $net $track
        }
        dict set track_counts $label $side [llength $ends]
    }
}

# Stack the global channels above and below the rows
set most_top 0
set lowest 0.0
dict for {label extent} $row_extents {
    set most_top [expr {max($most_top, [dict get $track_counts $label top])}]
    set lowest [expr {min($lowest, [lindex $extent 2] - $local_pitch * [dict get $track_counts $label bottom])}]
}
set lowest [expr {min($lowest, $array_y)}]
set top_base [expr {$local_pitch * $most_top + 1.6}]
set bottom_base [expr {$lowest - 1.6}]
set channel [dict create top {} bottom {}]
foreach net [lsort [dict keys $global_nets]] {
    if {$net eq "vss"} continue
    foreach side [dict get $global_nets $net] {dict lappend channel $side $net}
}
dict lappend channel top vss
dict lappend channel bottom vss
set global_y [dict create]
foreach side {top bottom} {
    set index 0
    foreach net [dict get $channel $side] {
        set y [expr {$side eq "top" ? $top_base + $global_pitch * $index : $bottom_base - $global_pitch * $index}]
        dict set global_y $net $side $y
        incr index
    }
}
set ring_top [expr {$top_base + $global_pitch * ([llength [dict get $channel top]] - 1) + $ring_margin}]
set ring_bottom [expr {$bottom_base - $global_pitch * ([llength [dict get $channel bottom]] - 1) - $ring_margin}]
set riser_x [expr {$rows_right + $row_gap}]
set ring_right [expr {$riser_x + $ring_margin}]

# Wire every terminal to its track
set labelled [dict create]
dict for {net list} $terminals {
    set spans [dict create]
    foreach terminal $list {
        lassign $terminal block side x y
        if {[dict exists $global_nets $net]} {
            set track_y [dict get $global_y $net $side]
            if {$block eq "pnp"} {
                vline metal2 $x $y $track_y 0.4
            } else {
                vline metal1 $x $y $track_y $stub_width
                via1 $x $track_y
            }
            via2 $x $track_y
        } elseif {[dict exists $local_nets $net]} {
            set track [dict get $local_tracks $net]
            if {$side eq "top"} {
                set track_y [expr {$local_pitch * ($track + 1)}]
            } else {
                # Run a bottom link just under its own devices, which in the string row end at several heights
                set heads [lmap terminal [dict get $terminals $net] {lindex $terminal 3}]
                set track_y [expr {[tcl::mathfunc::min {*}$heads] - 1.08 - $local_pitch * ($track + 1)}]
            }
            vline metal1 $x $y $track_y $stub_width
            via1 $x $track_y
        } else {
            vline metal1 $x [expr {$y - 0.5}] [expr {$y + 0.5}] $stub_width
            dict set labelled $net [list metal1 $x $y]
            continue
        }
        dict lappend spans $track_y $x
    }
    dict for {track_y xs} $spans {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $global_nets $net]} {
            if {$net eq "vss"} {
                set low $ring_left
                set high $ring_right
            }
            if {[llength [dict get $global_nets $net]] > 1 && $net ne "vss"} {set high $riser_x}
            hline metal3 $low $high $track_y 0.44
            if {![dict exists $labelled $net]} {dict set labelled $net [list metal3 $low $track_y]}
        } else {
            hline metal2 $low $high $track_y 0.4
            if {![dict exists $labelled $net]} {dict set labelled $net [list metal2 $low $track_y]}
        }
    }
}

# Join a net that uses both channels with a metal2 riser at the right
dict for {net sides} $global_nets {
    if {$net eq "vss" || [llength $sides] < 2} continue
    set top_y [dict get $global_y $net top]
    set bottom_y [dict get $global_y $net bottom]
    vline metal2 $riser_x $bottom_y $top_y 0.4
    via2 $riser_x $top_y
    via2 $riser_x $bottom_y
    set riser_x [expr {$riser_x + $global_pitch}]
    set ring_right [expr {$riser_x + $ring_margin}]
}

# Draw the substrate guard ring and tie the vss tracks to it
box values [grid $ring_left]um [grid $ring_bottom]um [grid $ring_right]um [grid $ring_top]um
sky130::subconn_guard_draw
foreach {x0 y0 x1 y1} [list $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    rect metal1 [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y1 + 0.25}]
    if {$x0 == $x1} {
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.4}] [expr {$x1 + 0.085}] [expr {$y1 - 0.4}]
    } else {
        rect mcon [expr {$x0 + 0.4}] [expr {$y0 - 0.085}] [expr {$x1 - 0.4}] [expr {$y1 + 0.085}]
    }
}
foreach side {top bottom} {
    set y [dict get $global_y vss $side]
    foreach x [list $ring_left $ring_right] {
        via1 $x $y
        via2 $x $y
    }
}

# Label every port on metal
set index 0
foreach port $ports {
    incr index
    if {$port eq "vss"} {
        put_label vss $index metal1 $ring_left [expr {($ring_top + $ring_bottom) / 2}]
    } elseif {[dict exists $labelled $port]} {
        put_label $port $index {*}[dict get $labelled $port]
    } else {
        error "port $port has no metal to carry its label"
    }
}

# Write the layout
select top cell
set scale [cif scale out]
lassign [lmap value [box values] {expr {$value * $scale}}] left bottom right top
puts [format "bandgap_core.tcl: %.2f by %.2f um, %.0f um2" [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "bandgap_core.tcl: wrote $gds_path"
quit -noprompt
