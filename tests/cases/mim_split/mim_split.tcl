# Split MIM array test cell

if {[info exists env(JELSA_ROOT)]} {
    set root [file normalize $env(JELSA_ROOT)]
} else {
    set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
}
source [file join $root layout lib.tcl]

set rundir [file join $root build layout mim_split]
set gds [file join $root build gds mim_split.gds]

# device sizes in um
set sizes {
    unit   {2 2}
    bridge {2.97 2.97}
    fixed  {6 6}
}

# devices from left to right: name, size, capm plate net, met3 plate net
# The capm plate (c0, first in Magic's netlist) faces the comparator: TOPP for the main array
# and the bridge, SUBP for the rest.
set devices {
    C2   unit   TOPP BP2
    C3a  unit   TOPP BP3
    C3b  unit   TOPP BP3
    CB   bridge TOPP SUBP
    C0   unit   SUBP BP0
    C1a  unit   SUBP BP1
    C1b  unit   SUBP BP1
    CT   unit   SUBP VCM
    CS   fixed  SUBP VSSA
}

# tracks above the plates, nearest first, and below them, nearest first
set upper {TOPP SUBP}
set lower {BP3 BP2 BP1 BP0 VCM VSSA}
set ports {TOPP SUBP BP0 BP1 BP2 BP3 VCM VSSA}

# spacing in um
set plate_gap 2.0
set track_clearance 1.6
set track_pitch 0.9
set track_width 0.5
set top_stub_width 0.6
set bottom_stub_margin 0.08

# Draw one device size into its own cell and read back its plates and contacts.
proc draw_capacitor {cellname w l} {
    layout::empty_cell mim_split_scratch $cellname
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l]]
    save $cellname

    lassign [layout::read_mag $cellname.mag] layers
    foreach {key layer} {plate metal3 top mimcapcontact bottom via3} {
        if {![dict exists $layers $layer]} {
            layout::fail "$cellname: the kit generator drew no $layer"
        }
        dict set info $key [layout::bounds [dict get $layers $layer]]
    }
    return $info
}

proc shifted {box x} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]
}

proc build {} {
    global rundir gds sizes devices upper lower ports
    global plate_gap track_clearance track_pitch track_width top_stub_width bottom_stub_margin

    file mkdir $rundir [file dirname $gds]
    file delete -force $gds
    cd $rundir

    # Draw each size once
    set cells [dict create]
    dict for {size dimensions} $sizes {
        dict set cells $size [draw_capacitor mim_split_$size {*}$dimensions]
        layout::say "drew mim_split_$size ([join $dimensions { x }] um)"
    }

    # Place the plates in a row
    set placed {}
    set cursor 0.0
    foreach {name size top bottom} $devices {
        set info [dict get $cells $size]
        lassign [dict get $info plate] px1 py1 px2 py2
        set x [layout::snap [expr {$cursor - $px1}]]
        set cursor [expr {$x + $px2 + $plate_gap}]
        lappend placed [dict create name $name size $size top $top bottom $bottom x $x \
            plate [shifted [dict get $info plate] $x] \
            top_contact [shifted [dict get $info top] $x] \
            bottom_contact [shifted [dict get $info bottom] $x]]
    }

    # Set the track heights clear of the tallest plate
    set high -1e9
    set low 1e9
    set left 1e9
    set right -1e9
    foreach device $placed {
        lassign [dict get $device plate] x1 y1 x2 y2
        set high [expr {max($high, $y2)}]
        set low [expr {min($low, $y1)}]
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    set tracks [dict create]
    set index 0
    foreach net $upper {
        dict set tracks $net [layout::snap [expr {$high + $track_clearance + $index * $track_pitch}]]
        incr index
    }
    set index 0
    foreach net $lower {
        dict set tracks $net [layout::snap [expr {$low - $track_clearance - $index * $track_pitch}]]
        incr index
    }

    file delete -force mim_split.mag
    load mim_split
    box values 0 0 0 0
    foreach device $placed {
        layout::place_cell mim_split_[dict get $device size] [dict get $device x] 0
    }

    # Run every track the whole row, so that each stub crosses the tracks before its own
    set half [expr {$track_width / 2.0}]
    dict for {net y} $tracks {
        layout::rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
    }

    # Join each plate to its track with a metal4 stub
    foreach device $placed {
        lassign [dict get $device top_contact] x1 y1 x2 y2
        set x [layout::snap [expr {($x1 + $x2) / 2.0}]]
        set y [dict get $tracks [dict get $device top]]
        layout::rect m4 [expr {$x - $top_stub_width / 2.0}] $y2 [expr {$x + $top_stub_width / 2.0}] [expr {$y + 0.165}]
        layout::via3 $x $y

        lassign [dict get $device bottom_contact] x1 y1 x2 y2
        set x [layout::snap [expr {($x1 + $x2) / 2.0}]]
        set y [dict get $tracks [dict get $device bottom]]
        set sx1 [expr {$x1 - $bottom_stub_margin}]
        set sx2 [expr {$x2 + $bottom_stub_margin}]
        if {$y > 0} {
            layout::rect m4 $sx1 $y2 $sx2 [expr {$y + 0.165}]
        } else {
            layout::rect m4 $sx1 [expr {$y - 0.165}] $sx2 $y1
        }
        layout::via3 $x $y
    }

    # Tie the substrate to VSSA, as the switches will in the DAC. Untied, the plates' capacitance
    # to substrate would land on a node of its own (untied_substrate) instead of VSSA.
    set y [dict get $tracks VSSA]
    set x [layout::snap [expr {$left + 0.6}]]
    box values [layout::um [expr {$x - 0.3}]] [layout::um [expr {$y - 0.085}]] \
        [layout::um [expr {$x + 0.3}]] [layout::um [expr {$y + 0.085}]]
    sky130::subconn_draw
    layout::rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    layout::mcon $x $y
    layout::via1 $x $y
    layout::via2 $x $y
    layout::flush_contacts

    # Label the ports at the left end of each track
    set number 0
    foreach net $ports {
        layout::track_label $net $left [dict get $tracks $net] [incr number]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $layout::mag_unit}]
    set height [expr {($y2 - $y1) * $layout::mag_unit}]
    layout::say [format "cell %.2f x %.2f um, %d devices" $width $height [expr {[llength $devices] / 4}]]

    # Check and write
    drc style drc(full)
    layout::say "magic drc: [layout::drc_report] errors"
    save mim_split
    gds write $gds
    layout::say "wrote $gds"
}

# Magic reports a script error and carries on, so stop with a failing status instead.
if {[catch build message]} {
    layout::fail "$message\n$::errorInfo"
}
quit -noprompt
