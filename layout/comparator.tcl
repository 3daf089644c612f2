# Comparator layout

if {[info exists env(JELSA_ROOT)]} {
    set root [file normalize $env(JELSA_ROOT)]
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root layout lib.tcl]

set netlist [file join $root build xschem comparator.spice]
set sizing [file join $root sizing comparator.json]
set rundir [file join $root build layout comparator]
set gds [file join $root build gds comparator.gds]

set probes {TAIL PON POP LEB CKB CKD CKE CKF CK_H SMP_H LX LY SX SY RX RY Q QB}

# placement, bottom row first; each row is left, mirrored core, right
# The second buffer inverters, the SR latch and the output stage sit outside the core, so that RX, RY, Q and QB
# never run beside the latch nets.
set rows {
    {{MNTO MPB MPT MPTS} {pair} {MNS4 MNS3 MNSI MNS2 MNS1 MNC1 MNC2 MNCI}}
    {{MNO1 MNO2 MNA2 MNA1 MNB1 MNB2 MNW2 MNW1}
     {MNU2 MNR4 MNR2 MNL4 MND1 MNX1 MNSH MNX2 MND2 MNL3 MNR1 MNR3 MNU1}
     {MNK3 MNK5 MNK4 MNK2 MNK1 MNC4 MNC3}}
    {{MPSI MPS1 MPS2 MPO1 MPO2 MPA2 MPA1 MPB1 MPB2 MPW2 MPW1}
     {MPU2 MPL4 MPL2 MPL0 MPL1 MPL3 MPU1}
     {MPK3 MPK5 MPK4 MPK2 MPKS MPK1 MPC2 MPC1 MPCI}}
}
set pair_devices {MP1 MP2}
set mirrored {MP2 MND2 MNX2 MPL1 MPL3 MNL3 MNR1 MNR3 MNU1 MPU1}

# mirrored net pairs, left-hand net first
set partners {PON POP LQ LP LY LX SY SX INP INN}

# the one other net whose column may run on the axis
set axis_column LEB

# spacing in um
set well_space 2.0
set group_space 1.3
set pair_gap 1.0
set pair_inner 0.62
set pair_outer 1.62
set row_clearance 0.6
set channel_base 0.8

# The GDS writer bridges HV n-implant gaps under 0.7 um and then cuts out the p-tap rings,
# which leaves slivers next to a shared ring unless the diffusion keeps 0.56 um to the ring centre.
set model_options {
    nfet_g5v0d10v5 {set_x_to_guard 0.56}
}

# Devices

proc device_options {name} {
    global devices pair_devices model_options
    set options [dict create guard [expr {$name in $pair_devices ? 0 : 1}]]
    set model [dict get $devices $name model]
    if {[dict exists $model_options $model]} {
        set options [dict merge $options [dict get $model_options $model]]
    }
    return $options
}

proc ring_height {name} {
    global info
    lassign [dict get $info $name ring] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc ring_class {name} {
    global devices
    return "[dict get $devices $name model] [dict get $devices $name B]"
}

# Shared ring sides of unequal height leave implant notches, so a ring group gets one height.
proc equalise_rings {row} {
    global info devices
    set groups {}
    set group {}
    foreach name [concat $row pair] {
        if {[llength $group] && ($name eq "pair" || [ring_class $name] ne [ring_class [lindex $group 0]])} {
            lappend groups $group
            set group {}
        }
        if {$name ne "pair"} {
            lappend group $name
        }
    }
    foreach group $groups {
        set height 0
        foreach name $group {
            set height [expr {max($height, [ring_height $name])}]
        }
        foreach name $group {
            if {[ring_height $name] < $height - 1e-6} {
                dict set info $name [layout::stretch_device comparator_$name [dict get $devices $name] \
                    [device_options $name] $height]
            }
        }
    }
}

# Input pair block

proc grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc pair_geometry {} {
    global info pair_devices pair_gap pair_inner pair_outer
    lassign $pair_devices left right
    lassign [dict get $info $left extent] ax1 ay1 ax2 ay2
    lassign [dict get $info $right extent] bx1 by1 bx2 by2
    set first [layout::snap [expr {-$pair_gap / 2.0 - $ax2}]]
    set second [layout::snap [expr {$pair_gap / 2.0 - $bx1}]]
    set devices [list [expr {$first + $ax1}] [expr {min($ay1, $by1)}] \
        [expr {$second + $bx2}] [expr {max($ay2, $by2)}]]
    set nring [lmap value [grow $devices $pair_inner] {layout::snap $value}]
    set pring [grow $nring $pair_outer]
    lassign $pring x1 y1 x2 y2
    return [dict create kind pair class pair first $first second $second nring $nring pring $pring \
        left $x1 right $x2 top $y2 bottom [expr {$y1 - 0.325}] margin_left 0.325 margin_right 0.325]
}

# The n-tap ring is the only tie of the pair's well to its body net (TAIL).
proc draw_pair_guard_ring {geometry x y terminals_name} {
    global info pair_devices
    upvar $terminals_name terminals
    lassign [dict get $geometry nring] x1 y1 x2 y2
    set body [dict get $info [lindex $pair_devices 0] device B]
    layout::tap_ring [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] \
        mvnsd mvnsc nwell 0.33
    lappend terminals [list $body [expr {$x + $x1}] [expr {$y + $y2}] ring]
}

proc draw_pair_substrate_ring {geometry x y terminals_name} {
    upvar $terminals_name terminals
    lassign [dict get $geometry pring] x1 y1 x2 y2
    layout::tap_ring [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] \
        mvpsd mvpsc
    lappend terminals [list VSSA [expr {$x + $x1}] [expr {$y + $y2}] ring]
}

proc place_pair {geometry x y} {
    global info pair_devices pair_label
    lassign $pair_devices left right
    set x1 [expr {$x + [dict get $geometry first]}]
    set x2 [expr {$x + [dict get $geometry second]}]
    layout::place_cell comparator_$left $x1 $y [dict get $info $left mirrored]
    layout::place_cell comparator_$right $x2 $y [dict get $info $right mirrored]
    set terminals [concat \
        [layout::device_terminals [dict get $info $left] $x1 $y right] \
        [layout::device_terminals [dict get $info $right] $x2 $y left]]

    # one well under both devices
    lassign [dict get $info $left outline] ax1 ay1 ax2 ay2
    lassign [dict get $info $right outline] bx1 by1 bx2 by2
    layout::rect nwell [expr {$x1 + $ax1}] [expr {$y + min($ay1, $by1)}] [expr {$x2 + $bx2}] [expr {$y + max($ay2, $by2)}]

    draw_pair_substrate_ring $geometry $x $y terminals
    draw_pair_guard_ring $geometry $x $y terminals

    lassign [dict get $geometry nring] rx1 ry1 rx2 ry2
    set pair_label [list [expr {$x + ($rx1 + $rx2) / 2.0}] [expr {$y + ($ry1 + $ry2) / 2.0}]]
    return $terminals
}

# Rows

proc device_item {name} {
    global info
    set cell [dict get $info $name]
    set device [dict get $cell device]
    lassign [dict get $cell ring] x1 y1 x2 y2
    lassign [dict get $cell outline] ox1 oy1 ox2 oy2
    return [dict create kind device name $name class "[dict get $device model] [dict get $device B]" \
        left $x1 right $x2 top $y2 bottom $oy1 margin_left [expr {$x1 - $ox1}] margin_right [expr {$ox2 - $x2}]]
}

proc has_well {item} {
    return [string match pfet* [dict get $item class]]
}

# Same-group neighbours share a ring side; other neighbours keep their outer edges apart.
proc arrange {names} {
    global well_space group_space
    set items {}
    set previous ""
    foreach name $names {
        set item [expr {$name eq "pair" ? [pair_geometry] : [device_item $name]}]
        if {$previous eq ""} {
            set origin [expr {[dict get $item margin_left] - [dict get $item left]}]
        } elseif {[dict get $item kind] eq "device" && [dict get $previous kind] eq "device"
                  && [dict get $item class] eq [dict get $previous class]} {
            set origin [expr {[dict get $previous origin] + [dict get $previous right] - [dict get $item left]}]
        } else {
            set space [expr {[has_well $item] && [has_well $previous] ? $well_space : $group_space}]
            set origin [expr {[dict get $previous origin] + [dict get $previous right] \
                + [dict get $previous margin_right] + $space + [dict get $item margin_left] - [dict get $item left]}]
        }
        dict set item origin [layout::snap $origin]
        lappend items $item
        set previous $item
    }
    return $items
}

proc row_depth {items} {
    set depth 0
    foreach item $items {
        set depth [expr {max($depth, [dict get $item top] - [dict get $item bottom])}]
    }
    return $depth
}

proc row_width {items} {
    set last [lindex $items end]
    return [expr {[dict get $last origin] + [dict get $last right] + [dict get $last margin_right]}]
}

# Devices are aligned on their top ring side.
proc place_row {items top {axis ""}} {
    global info
    set terminals {}
    foreach item $items {
        set x [dict get $item origin]
        set y [layout::snap [expr {$top - [dict get $item top]}]]
        if {[dict get $item kind] eq "pair"} {
            set own [place_pair $item $x $y]
        } else {
            set name [dict get $item name]
            set cell [dict get $info $name]
            layout::place_cell comparator_$name $x $y [dict get $cell mirrored]
            set own [layout::device_terminals $cell $x $y]
            lappend own [layout::ring_terminal [dict get $cell device B] $x $y [dict get $cell ring] \
                [concat $terminals $own] [dict get $cell mirrored]]
        }
        set centre [expr {$x + ([dict get $item left] + [dict get $item right]) / 2.0}]
        if {$axis ne "" && abs($centre - $axis) < 0.01} {
            set own [mirror_terminals $own $axis]
        }
        lappend terminals {*}$own
    }
    return $terminals
}

# The device on the axis gets a twin for each tie and gate stub that has no mirror image.
proc mirror_terminals {terminals axis} {
    global partners
    set result $terminals
    foreach t $terminals {
        lassign $t net x y kind
        if {$net in $partners} continue
        set twin [layout::snap [expr {2.0 * $axis - $x}]]
        set found 0
        foreach other $result {
            if {[lindex $other 0] eq $net && abs([lindex $other 1] - $twin) < 0.006} {
                set found 1
            }
        }
        if {!$found} {
            lappend result [list $net $twin $y $kind]
        }
    }
    return $result
}

proc nets_of {terminals} {
    return [lsort -unique [lmap t $terminals {lindex $t 0}]]
}

# Shift a row so that the centre of its core lands on the axis.
proc core_centre {items row} {
    lassign $row left core
    set item [lindex $items [expr {[llength $left] + [llength $core] / 2}]]
    return [expr {[dict get $item origin] + ([dict get $item left] + [dict get $item right]) / 2.0}]
}

proc core_span {items row} {
    lassign $row left core
    set first [lindex $items [llength $left]]
    set last [lindex $items [expr {[llength $left] + [llength $core] - 1}]]
    return [list [expr {[dict get $first origin] + [dict get $first left]}] \
        [expr {[dict get $last origin] + [dict get $last right]}]]
}

proc shift_items {items dx} {
    return [lmap item $items {dict set item origin [layout::snap [expr {[dict get $item origin] + $dx}]]}]
}

# Mirrored nets should rise at mirrored spots, and so should the other nets inside the core.
proc report_asymmetry {terminals axis core} {
    global partners
    lassign $core left right
    foreach net [nets_of $terminals] {
        if {$net in $partners} continue
        set xs [lsort -real -unique [lmap t $terminals {
            expr {[lindex $t 0] eq $net && [lindex $t 1] > $left && [lindex $t 1] < $right
                ? [lindex $t 1] : [continue]}}]]
        if {[mirrored_spots $xs $xs $axis]} continue
        layout::say "note: $net stubs in the core are not mirrored"
    }
    foreach {a b} $partners {
        set xa [lmap t $terminals {expr {[lindex $t 0] eq $a ? [lindex $t 1] : [continue]}}]
        set xb [lmap t $terminals {expr {[lindex $t 0] eq $b ? [lindex $t 1] : [continue]}}]
        if {[mirrored_spots $xa $xb $axis]} continue
        layout::say "note: $a and $b stubs are not mirrored"
    }
}

proc mirrored_spots {first second axis} {
    set first [lsort -unique [lmap x $first {format %.3f $x}]]
    set second [lsort -unique [lmap x $second {format %.3f [expr {2.0 * $axis - $x}]}]]
    return [expr {$first eq $second}]
}

# Lowest and highest track of the nested pairs in a channel, when the net is one of them.
proc nest_bounds {ys net} {
    global partners
    set nested {}
    foreach {a b} $partners {
        if {[dict exists $ys $a] && [dict exists $ys $b] && [dict get $ys $a] != [dict get $ys $b]} {
            lappend nested [dict get $ys $a] [dict get $ys $b]
            if {$net in [list $a $b]} {
                set member 1
            }
        }
    }
    if {![info exists member]} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$nested] [tcl::mathfunc::max {*}$nested]]
}

proc build {} {
    global root netlist sizing rundir gds probes rows pair_devices mirrored partners axis_column
    global row_clearance channel_base devices info pair_label

    # Read the netlist and sizes
    file mkdir $rundir [file dirname $gds]
    file delete -force $gds
    cd $rundir
    file delete {*}[glob -nocomplain *.mag]
    lassign [layout::read_netlist $netlist] ports devices
    layout::check_sizes $devices [layout::read_sizing $sizing]
    layout::say "[dict size $devices] devices from $netlist"

    # Append devices that the placement does not name
    set placed [concat {*}[concat {*}$rows] $pair_devices]
    foreach name [dict keys $devices] {
        if {$name in $placed} continue
        set index [expr {[string match pfet* [dict get $devices $name model]] ? 2 : 1}]
        set row [lindex $rows $index]
        lset row 2 [concat [lindex $row 2] $name]
        lset rows $index $row
        layout::say "note: $name is not in the placement, appended to its row"
    }
    foreach name [concat {*}[concat {*}$rows] $pair_devices] {
        if {$name ne "pair" && ![dict exists $devices $name]} {
            layout::fail "placement names $name, which the netlist does not have"
        }
    }

    # Draw every device in its own cell
    set info [dict create]
    foreach name [dict keys $devices] {
        dict set info $name [layout::draw_device comparator_$name [dict get $devices $name] [device_options $name]]
    }
    foreach row $rows {
        equalise_rings [concat {*}$row]
    }
    layout::say "drew [dict size $info] device cells"

    # Mirror the right-hand halves of the symmetric pairs
    dict for {name cell} $info {
        if {$name in $mirrored} {
            dict set info $name [layout::mirror $cell]
        } else {
            dict set info $name mirrored 0
        }
    }

    # Line up the row cores on one axis
    set row_items {}
    set axis 0
    foreach row $rows {
        set items [arrange [concat {*}$row]]
        lappend row_items $items
        set axis [expr {max($axis, [core_centre $items $row])}]
    }

    # The axis sits on a column slot, so that mirrored columns land on slots too.
    set axis [expr {ceil($axis / $layout::column_pitch - 1e-9) * $layout::column_pitch}]
    set cores {}
    set shifted_items {}
    foreach row $rows items $row_items {
        set shifted [shift_items $items [expr {$axis - [core_centre $items $row]}]]
        lappend shifted_items $shifted
        lappend cores [core_span $shifted $row]
    }
    set row_items $shifted_items
    layout::say [format "axis at %.2f um" $axis]

    # Measure the rows without painting
    set layout::dry 1
    set row_terminals [lmap items $row_items {place_row $items 0 $axis}]
    set layout::dry 0
    foreach terminals $row_terminals core $cores {
        layout::check_stubs $terminals
        report_asymmetry $terminals $axis $core
    }

    # Join nets of several rows with metal4 columns
    set column_rows [dict create]
    set index 0
    foreach terminals $row_terminals {
        foreach t $terminals {
            dict lappend column_rows [lindex $t 0] $index [lindex $t 1]
        }
        incr index
    }
    set nets_rows [dict create]
    dict for {net entries} $column_rows {
        set by_row [dict create]
        foreach {row x} $entries {
            dict lappend by_row $row $x
        }
        if {[dict size $by_row] > 1} {
            dict set nets_rows $net [dict values $by_row]
        }
    }
    set keep_out [list [tcl::mathfunc::min {*}[lmap core $cores {lindex $core 0}]] \
        [tcl::mathfunc::max {*}[lmap core $cores {lindex $core 1}]]]
    set columns [layout::place_columns $nets_rows $partners $axis $keep_out $axis_column]

    # Size the channels, turning the nests over from one channel to the next
    set row_spans {}
    set row_tracks {}
    set counts {}
    set channel 0
    foreach terminals $row_terminals core $cores {
        lassign [layout::assign_symmetric [layout::net_spans $terminals $columns] $partners $axis $core \
            [expr {[incr channel] % 2}]] tracks count spans
        lappend row_spans $spans
        lappend row_tracks $tracks
        lappend counts $count
    }
    set widths [lmap items $row_items {format %.2f [row_width $items]}]
    layout::say "row widths [join $widths {, }] um; channel tracks [join $counts {, }]; [dict size $columns] columns"
    set tops {}
    set bases {}
    set top 0
    foreach items $row_items count $counts {
        if {[llength $tops]} {
            set top [layout::snap [expr {$channel_top + $row_clearance + [row_depth $items]}]]
        }
        lappend tops $top
        lappend bases [expr {$top + $channel_base}]
        set channel_top [expr {[lindex $bases end] + ($count - 1) * $layout::track_pitch + $layout::track_width / 2.0}]
    }

    # Draw rows, channels and columns
    load comparator_draft
    box values 0 0 0 0
    set row_ys {}
    foreach items $row_items top $tops spans $row_spans tracks $row_tracks base $bases {
        set terminals [place_row $items $top $axis]
        lappend row_ys [layout::draw_channel $terminals $spans $tracks $base $partners]
    }

    # A nested net's column runs past the whole nest in its first and last channel, so that
    # the two nets of a pair cross the same tracks.
    dict for {net x} $columns {
        set channels [lmap ys $row_ys {expr {[dict exists $ys $net] ? $ys : [continue]}}]
        set ends {}
        set nest [nest_bounds [lindex $channels 0] $net]
        if {[llength $nest]} {
            lappend ends [expr {[lindex $nest 0] - $layout::track_pitch / 2.0}]
        }
        set nest [nest_bounds [lindex $channels end] $net]
        if {[llength $nest]} {
            lappend ends [expr {[lindex $nest 1] + $layout::track_pitch / 2.0}]
        }
        layout::draw_column $x [lmap ys $channels {dict get $ys $net}] $ends
    }
    layout::flush_contacts
    save comparator_draft

    # Flatten and label the tracks
    flatten comparator
    load comparator
    set number 0
    foreach net [concat $ports $probes] {
        set found 0
        foreach spans $row_spans ys $row_ys {
            if {[dict exists $spans $net]} {
                layout::track_label $net [lindex [dict get $spans $net] 0] [dict get $ys $net] \
                    [expr {$net in $ports ? [incr number] : 0}]
                set found 1
                break
            }
        }
        if {!$found} {
            layout::fail "net $net has no track"
        }
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $layout::mag_unit}]
    set height [expr {($y2 - $y1) * $layout::mag_unit}]
    layout::say [format "cell %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

    # Write, leaving DRC to signoff's drc check
    save comparator
    gds write $gds
    layout::gds_text $gds comparator input_pair 83 44 {*}$pair_label
    layout::say "wrote $gds"
}

# Magic reports a script error and carries on, so stop with a failing status instead.
if {[catch build message]} {
    layout::fail "$message\n$::errorInfo"
}
quit -noprompt
