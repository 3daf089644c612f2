# Layout helpers

package require json

namespace eval layout {
    variable contacts {}
    variable dry 0

    # routing rules in um
    variable stub_width 0.14
    variable stub_clearance 0.36
    variable track_width 0.40
    variable track_pitch 0.70
    variable track_space 0.30
    variable track_min_length 1.0
    variable column_width 0.34
    variable column_pitch 0.80
    variable mag_unit 0.005
}

proc layout::say {message} {
    puts stdout "layout: $message"
    flush stdout
}

proc layout::fail {message} {
    puts stderr "layout: ERROR $message"
    flush stderr
    exit 1
}

# Geometry on the 5 nm grid

proc layout::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc layout::um {value} {
    return [format %.3fum [snap $value]]
}

# In a dry pass nothing is painted, so placement can be measured before the channels are sized.
proc layout::rect {type x1 y1 x2 y2} {
    variable dry
    if {$dry} return
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $type
}

proc layout::centred {type x y halfx halfy} {
    rect $type [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# Contacts are painted last, because later metal paint over a contact area replaces it.
proc layout::contact {type x y halfx halfy} {
    variable contacts
    variable dry
    if {$dry} return
    lappend contacts [list $type $x $y $halfx $halfy]
}

proc layout::flush_contacts {} {
    variable contacts
    foreach item $contacts {
        centred {*}$item
    }
    set contacts {}
}

# Open CELLNAME empty, through a scratch cell so that a cell drawn before can be deleted
proc layout::empty_cell {scratch cellname} {
    load $scratch
    if {[lsearch -exact [cellname list allcells] $cellname] >= 0} {
        cellname delete $cellname
    }
    file delete -force $cellname.mag
    load $cellname
    box values 0 0 0 0
}

proc layout::mcon {x y} {
    centred m1 $x $y 0.115 0.145
    contact mcon $x $y 0.085 0.085
}

proc layout::via1 {x y {along y}} {
    if {$along eq "y"} {
        centred m1 $x $y 0.13 0.16
    } else {
        centred m1 $x $y 0.16 0.13
    }
    centred m2 $x $y 0.13 0.16
    contact via1 $x $y 0.13 0.13
}

proc layout::via2 {x y} {
    centred m2 $x $y 0.14 0.185
    centred m3 $x $y 0.165 0.165
    contact via2 $x $y 0.14 0.14
}

proc layout::via3 {x y} {
    centred m3 $x $y 0.19 0.16
    centred m4 $x $y 0.165 0.165
    contact via3 $x $y 0.16 0.16
}

# Netlist and sizing

proc layout::read_netlist {path} {
    if {![file exists $path]} {
        fail "no netlist $path (run xschem first)"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    regsub -all {\n\+} $text " " text

    set ports {}
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\*?\*?\.subckt\s+\S+\s+(.*)$} $line -> names] && ![llength $ports]} {
            set ports [regexp -all -inline {\S+} $names]
            continue
        }
        if {![regexp {^[Xx](\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+(.*)$} \
                $line -> name drain gate source body model rest]} {
            continue
        }
        set device [dict create model $model D $drain G $gate S $source B $body]
        foreach key {W L nf} {
            if {![regexp "(?:^|\\s)${key}=(\[0-9.eE+-\]+)" $rest -> value]} {
                fail "device $name has no numeric $key"
            }
            dict set device $key $value
        }
        dict set devices $name $device
    }
    if {[dict size $devices] == 0 || [llength $ports] == 0} {
        fail "no subcircuit with devices in $path"
    }
    return [list $ports $devices]
}

proc layout::read_sizing {path} {
    set stream [open $path]
    set doc [::json::json2dict [read $stream]]
    close $stream
    return [dict get $doc devices]
}

# A netlist older than the sizing file would draw stale sizes, so every device must match a group.
proc layout::check_sizes {devices groups} {
    dict for {name device} $devices {
        set found 0
        dict for {group size} $groups {
            if {[dict get $size model] ne [dict get $device model]} continue
            set same 1
            foreach key {W L nf} {
                if {abs([dict get $size $key] - [dict get $device $key]) > 1e-6} {
                    set same 0
                }
            }
            if {$same} {
                set found 1
                break
            }
        }
        if {!$found} {
            fail "$name ([dict get $device model] W=[dict get $device W] L=[dict get $device L] nf=[dict get $device nf]) matches no group of the sizing file; rebuild the netlist"
        }
    }
}

# Device cells

proc layout::read_mag {path} {
    variable mag_unit
    set stream [open $path]
    set layers [dict create]
    set layer ""
    set fixed {}
    while {[gets $stream line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $mag_unit}] [expr {$y1 * $mag_unit}] \
                [expr {$x2 * $mag_unit}] [expr {$y2 * $mag_unit}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 * $mag_unit}] [expr {$y1 * $mag_unit}] \
                [expr {$x2 * $mag_unit}] [expr {$y2 * $mag_unit}]]
        }
    }
    close $stream
    return [list $layers $fixed]
}

proc layout::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draw one device into its own cell and read back where its terminals are.
proc layout::draw_device {cellname device options} {
    set model [dict get $device model]
    set nf [dict get $device nf]
    set finger [expr {round(double([dict get $device W]) / $nf * 100.0) / 100.0}]
    if {abs($finger * $nf - [dict get $device W]) > 0.01 * [dict get $device W]} {
        say "note: $cellname finger width rounded to $finger um"
    }
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $finger l [dict get $device L] nf $nf m 1 topc 1 botc 0 \
             viasrc 100 viadrn 100 viagate 100 full_metal 1] $options]

    # start from an empty cell, also when a device is drawn again
    layout::empty_cell comparator_scratch $cellname
    sky130::sky130_fd_pr__${model}_draw $params
    save $cellname

    lassign [read_mag $cellname.mag] layers fixed
    set strips {}
    set strip_y 0
    dict for {layer rects} $layers {
        if {[regexp {^(mv)?[np]diffc$} $layer]} {
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                lappend strips [expr {($x1 + $x2) / 2.0}]
                set strip_y [expr {($y1 + $y2) / 2.0}]
            }
        }
    }
    set strips [lsort -real $strips]
    if {[llength $strips] != $nf + 1} {
        fail "$cellname: expected [expr {$nf + 1}] diffusion contact columns, found [llength $strips]"
    }

    # the kit generator starts with a drain on the left and alternates
    set index 0
    set strips [lmap sx $strips {list $sx [expr {[incr index] % 2 ? "D" : "S"}]}]
    set top {}
    set bottom {}
    set top_y 0
    set bottom_y 0
    foreach r [dict get $layers polycont] {
        lassign $r x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$y > 0} {
            lappend top [expr {($x1 + $x2) / 2.0}]
            set top_y $y
        } else {
            lappend bottom [expr {($x1 + $x2) / 2.0}]
            set bottom_y $y
        }
    }
    set solid {}
    set all {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} continue
        lappend all {*}$rects
        if {$layer in {nwell pwell}} continue
        lappend solid {*}$rects
    }
    return [dict create cell $cellname device $device strips $strips strip_y $strip_y \
        top [lsort -real $top] top_y $top_y bottom [lsort -real $bottom] bottom_y $bottom_y \
        ring $fixed extent [bounds $solid] outline [bounds $all]]
}

proc layout::place_cell {cellname x y {mirrored 0}} {
    variable dry
    if {$dry} return
    box values 0 0 0 0
    if {$mirrored} {
        getcell $cellname h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cellname child 0 0 parent [um $x] [um $y]
    }
}

# Device data seen through a left-right mirror about the cell origin.
proc layout::mirror {info} {
    set flipped [dict create]
    foreach key {ring extent outline} {
        if {[llength [dict get $info $key]] != 4} continue
        lassign [dict get $info $key] x1 y1 x2 y2
        dict set flipped $key [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    dict set flipped strips [lsort -real -index 0 [lmap strip [dict get $info strips] \
        {list [expr {-[lindex $strip 0]}] [lindex $strip 1]}]]
    foreach key {top bottom} {
        dict set flipped $key [lsort -real [lmap x [dict get $info $key] {expr {-$x}}]]
    }
    return [dict merge $info $flipped [dict create mirrored 1]]
}

proc layout::device_terminals {info x y {gate_side centre}} {
    variable stub_clearance
    set device [dict get $info device]
    set terminals {}
    set strips {}
    foreach strip [dict get $info strips] {
        lassign $strip sx role
        lappend strips $sx
        lappend terminals [list [dict get $device $role] [expr {$x + $sx}] [expr {$y + [dict get $info strip_y]}] strip]
    }

    # join gate contacts
    set top [dict get $info top]
    set bottom [dict get $info bottom]
    set ty [expr {$y + [dict get $info top_y]}]
    set by [expr {$y + [dict get $info bottom_y]}]
    set gate [dict get $device G]
    set spot ""
    if {[llength $bottom] == 0} {
        set candidates $top
        if {$gate_side eq "right"} {
            set candidates [lsort -real -decreasing $top]
        } elseif {$gate_side eq "centre"} {
            set flip [expr {[dict exists $info mirrored] && [dict get $info mirrored]}]
            set candidates [lsort -command [list layout::closer 0.0 $flip] $top]
        }
        foreach gx $candidates {
            set gap 1e9
            foreach sx $strips {
                set gap [expr {min($gap, abs($gx - $sx))}]
            }
            if {$gap >= $stub_clearance} {
                set spot $gx
                break
            }
        }
    }
    if {$spot ne ""} {
        if {[llength $top] > 1} {
            rect m1 [expr {$x + [lindex $top 0]}] [expr {$ty - 0.115}] \
                [expr {$x + [lindex $top end]}] [expr {$ty + 0.115}]
        }
        lappend terminals [list $gate [expr {$x + $spot}] $ty gate]
    } else {
        # riser on the left of the fingers
        set rx [expr {[lindex $strips 0] - 0.40}]
        set far [expr {[llength $top] ? [lindex $top end] : $rx}]
        rect m1 [expr {$x + $rx - 0.07}] [expr {$ty - 0.115}] [expr {$x + $far}] [expr {$ty + 0.115}]
        if {[llength $bottom]} {
            rect m1 [expr {$x + $rx - 0.07}] [expr {$by - 0.115}] \
                [expr {$x + [lindex $bottom end]}] [expr {$by + 0.115}]
            rect m1 [expr {$x + $rx - 0.07}] [expr {$by - 0.115}] [expr {$x + $rx + 0.07}] [expr {$ty + 0.115}]
        }
        lappend terminals [list $gate [expr {$x + $rx}] $ty gate]
    }
    return $terminals
}

proc layout::closer {target flip a b} {
    set da [expr {abs($a - $target)}]
    set db [expr {abs($b - $target)}]
    if {abs($da - $db) < 1e-9} {
        return [expr {($a < $b) != $flip ? -1 : 1}]
    }
    return [expr {$da < $db ? -1 : 1}]
}

# Ring tie on the top side, clear of the stubs placed so far; the end clearance keeps it off
# the next neighbour's stubs, which sit at least 0.17 um inside its own ring.
proc layout::ring_terminal {net x y ring terminals {from_right 0}} {
    variable stub_clearance
    lassign $ring x1 y1 x2 y2
    set end_clearance 0.19
    set first [expr {$x + $x1 + $end_clearance}]
    set last [expr {$x + $x2 - $end_clearance}]
    set candidates [list $first]
    for {set cx [expr {$first + 0.05}]} {$cx < $last} {set cx [expr {$cx + 0.05}]} {
        lappend candidates $cx
    }
    lappend candidates $last

    # a mirrored device takes the mirrored spot
    if {$from_right} {
        set candidates [lmap cx $candidates {expr {$x + $x1 + $x + $x2 - $cx}}]
    }
    foreach cx $candidates {
        set free 1
        foreach t $terminals {
            set gap [expr {abs([lindex $t 1] - $cx)}]
            set level [expr {abs([lindex $t 2] - $y - $y2) < 0.4}]
            if {$gap < $stub_clearance - 1e-6 || ($level && $gap < 0.42)} {
                set free 0
            }
        }
        if {$free} {
            return [list $net [snap $cx] [expr {$y + $y2}] ring]
        }
    }
    fail "no room for the ring tie of net $net"
}

# Tap ring drawn from its centreline box; the well, when given, fills the ring.
proc layout::tap_ring {x1 y1 x2 y2 tap contact {well ""} {well_margin 0}} {
    set half 0.145
    if {$well ne ""} {
        rect $well [expr {$x1 - $half - $well_margin}] [expr {$y1 - $half - $well_margin}] \
            [expr {$x2 + $half + $well_margin}] [expr {$y2 + $half + $well_margin}]
    } else {
        # substrate marker under the sides only
        foreach side [ring_sides $x1 $y1 $x2 $y2 [expr {$half + 0.18}]] {
            rect pwell {*}$side
        }
    }
    foreach side [ring_sides $x1 $y1 $x2 $y2 $half] {
        rect $tap {*}$side
    }
    foreach side [ring_sides $x1 $y1 $x2 $y2 0.085] {
        rect li {*}$side
    }

    # contact strips clear of the corners
    set inset 0.55
    rect $contact [expr {$x1 + $inset}] [expr {$y1 - 0.085}] [expr {$x2 - $inset}] [expr {$y1 + 0.085}]
    rect $contact [expr {$x1 + $inset}] [expr {$y2 - 0.085}] [expr {$x2 - $inset}] [expr {$y2 + 0.085}]
    rect $contact [expr {$x1 - 0.085}] [expr {$y1 + $inset}] [expr {$x1 + 0.085}] [expr {$y2 - $inset}]
    rect $contact [expr {$x2 - 0.085}] [expr {$y1 + $inset}] [expr {$x2 + 0.085}] [expr {$y2 - $inset}]
}

proc layout::ring_sides {x1 y1 x2 y2 half} {
    return [list \
        [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]] \
        [list [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]] \
        [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]] \
        [list [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]]]
}

# Channel routing: every terminal rises on its own metal2 stub to its net's metal3 track.

proc layout::check_stubs {terminals} {
    variable stub_clearance
    set sorted [lsort -real -index 1 $terminals]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x y
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] other ox oy
            set gap [expr {$ox - $x}]
            if {$gap >= 0.42} break
            if {$gap < 1e-6 && $net eq $other} continue
            if {$gap < $stub_clearance - 1e-6 || abs($oy - $y) < 0.4} {
                fail "stubs too close: [lindex $sorted $i] and [lindex $sorted $j]"
            }
        }
    }
}

# Track packing that keeps mirrored nets mirrored. A pair whose spans stay apart shares one
# track; pairs that cross the axis get nested tracks, widest outside, so that each net's
# neighbour is the mirror of its partner's neighbour. One empty track then keeps the nets
# with one-sided spans off the pairs.
proc layout::assign_symmetric {spans partners axis core {flip 0}} {
    variable track_space
    lassign $core core_left core_right
    set used {}
    set tracks [dict create]
    set apart {}
    set crossing {}
    foreach {a b} $partners {
        if {![dict exists $spans $a] || ![dict exists $spans $b]} continue
        lassign [dict get $spans $a] al ar
        lassign [dict get $spans $b] bl br
        set left [snap [expr {min($al, 2.0 * $axis - $br)}]]
        set right [snap [expr {max($ar, 2.0 * $axis - $bl)}]]
        dict set spans $a [list $left $right]
        dict set spans $b [list [snap [expr {2.0 * $axis - $right}]] [snap [expr {2.0 * $axis - $left}]]]
        if {$right + $track_space < $axis || $left - $track_space > $axis} {
            lappend apart $a $b
        } else {
            lappend crossing [list [expr {$right - $left}] $a $b]
        }
    }

    # apart pairs at the bottom
    foreach {a b} $apart {
        for {set k 0} {1} {incr k} {
            if {[track_free used $k [dict get $spans $a]] && [track_free used $k [dict get $spans $b]]} break
        }
        track_take used $k [dict get $spans $a]
        track_take used $k [dict get $spans $b]
        dict set tracks $a $k
        dict set tracks $b $k
    }

    # crossing pairs nested above
    set base [llength $used]
    set crossing [lsort -real -decreasing -index 0 $crossing]
    set count [llength $crossing]
    set index 0
    foreach item $crossing {
        lassign $item width a b
        if {$flip} {
            lassign [list $a $b] b a
        }
        set low [expr {$base + $index}]
        set high [expr {$base + 2 * $count - 1 - $index}]
        track_take used $low [dict get $spans $a]
        track_take used $high [dict get $spans $b]
        dict set tracks $a $low
        dict set tracks $b $high
        incr index
    }
    set floor [expr {[llength $used] > 0 ? [llength $used] + 1 : 0}]

    # the rest by left edge; nets clear of the core may use any free track
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    foreach item $order {
        lassign $item net left right
        if {[dict exists $tracks $net]} continue
        set k [expr {$right < $core_left || $left > $core_right ? 0 : $floor}]
        while {![track_free used $k [list $left $right]]} {
            incr k
        }
        track_take used $k [list $left $right]
        dict set tracks $net $k
    }
    return [list $tracks [llength $used] $spans]
}

proc layout::track_free {used_name k span} {
    variable track_space
    upvar $used_name used
    if {$k >= [llength $used]} {
        return 1
    }
    lassign $span left right
    foreach interval [lindex $used $k] {
        lassign $interval l r
        if {$left < $r + $track_space + 0.01 && $right + $track_space + 0.01 > $l} {
            return 0
        }
    }
    return 1
}

proc layout::track_take {used_name k span} {
    upvar $used_name used
    while {[llength $used] <= $k} {
        lappend used {}
    }
    lset used $k [concat [lindex $used $k] [list $span]]
}

proc layout::net_spans {terminals columns} {
    variable track_min_length
    set spans [dict create]
    foreach t $terminals {
        lassign $t net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] left right
            dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net x} $columns {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] left right
            dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        }
    }
    dict for {net span} $spans {
        lassign $span left right
        set left [expr {$left - 0.25}]
        set right [expr {$right + 0.25}]
        set short [expr {$track_min_length - ($right - $left)}]
        if {$short > 0} {
            set left [expr {$left - $short / 2.0}]
            set right [expr {$right + $short / 2.0}]
        }
        dict set spans $net [list [snap $left] [snap $right]]
    }
    return $spans
}

proc layout::draw_channel {terminals spans tracks base {partners {}}} {
    variable track_width
    variable track_pitch
    variable stub_width
    set ys [dict create]
    dict for {net span} $spans {
        set y [expr {$base + [dict get $tracks $net] * $track_pitch}]
        dict set ys $net $y
        lassign $span left right
        rect m3 $left [expr {$y - $track_width / 2.0}] $right [expr {$y + $track_width / 2.0}]
    }

    # Stubs of nested pairs all rise past the top of the nest, so that each net crosses the
    # mirror images of the tracks its partner crosses.
    set nested {}
    set high 0
    foreach {a b} $partners {
        if {[dict exists $ys $a] && [dict exists $ys $b] && [dict get $ys $a] != [dict get $ys $b]} {
            lappend nested $a $b
            set high [expr {max($high, [dict get $ys $a], [dict get $ys $b])}]
        }
    }
    set reach [dict create]
    foreach net $nested {
        dict set reach $net [expr {$high + $track_pitch / 2.0}]
    }
    set done {}
    set rises [dict create]
    foreach t $terminals {
        lassign $t net x y kind
        set key [format "%s %.3f %.3f" $net $x $y]
        if {$key in $done} continue
        lappend done $key
        set top [dict get $ys $net]
        if {$kind eq "ring"} {
            mcon $x $y
        }
        via1 $x $y [expr {$kind eq "gate" ? "x" : "y"}]
        set end [expr {[dict exists $reach $net] ? [dict get $reach $net] : $top}]
        rect m2 [expr {$x - $stub_width / 2.0}] $y [expr {$x + $stub_width / 2.0}] $end
        dict lappend rises $net $x
    }

    # One via per cluster of close stubs of a net; a metal2 bar joins the rest.
    dict for {net xs} $rises {
        set top [dict get $ys $net]
        set xs [lsort -real -unique $xs]
        set start [lindex $xs 0]
        set previous $start
        foreach x [concat [lrange $xs 1 end] 1e9] {
            if {$x - $previous < 0.45} {
                set previous $x
                continue
            }
            if {$previous > $start} {
                rect m2 [expr {$start - 0.14}] [expr {$top - 0.185}] [expr {$previous + 0.14}] [expr {$top + 0.185}]
            }
            via2 [snap [expr {($start + $previous) / 2.0}]] $top
            set start $x
            set previous $x
        }
    }
    return $ys
}

# Metal4 columns join a net's tracks in different channels. A mirrored pair takes mirrored
# slots near its terminals; any other net keeps off the mirrored core (bar one net on the
# axis) and takes the nearer free slot on the side that gives it the shorter tracks.
proc layout::place_columns {nets_rows {partners {}} {axis 0} {keep_out {}} {axis_net ""}} {
    variable column_pitch
    set columns [dict create]
    set taken {}
    set mirror_slot [expr {round(2.0 * $axis / $column_pitch)}]

    # slots over the core
    set blocked {}
    if {[llength $keep_out]} {
        lassign $keep_out left right
        for {set s [expr {int(floor($left / $column_pitch))}]} {$s * $column_pitch <= $right} {incr s} {
            lappend blocked $s
        }
    }
    if {[dict exists $nets_rows $axis_net]} {
        lappend taken [expr {$mirror_slot / 2}]
        dict set columns $axis_net [snap [expr {$mirror_slot / 2 * $column_pitch}]]
    }

    # mirrored pairs first
    foreach {a b} $partners {
        if {![dict exists $nets_rows $a] || ![dict exists $nets_rows $b]} continue
        set xs [lsort -real [concat {*}[dict get $nets_rows $a]]]
        set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch)}]
        for {set step 0} {$step < 1000} {incr step} {
            foreach candidate [list [expr {$slot + $step}] [expr {$slot - $step}]] {
                set twin [expr {$mirror_slot - $candidate}]
                if {$candidate == $twin || $candidate in $taken || $twin in $taken} continue
                lappend taken $candidate $twin
                dict set columns $a [snap [expr {$candidate * $column_pitch}]]
                dict set columns $b [snap [expr {$twin * $column_pitch}]]
                break
            }
            if {[dict exists $columns $a]} break
        }
    }

    # then the rest
    dict for {net rows} $nets_rows {
        if {[dict exists $columns $net]} continue
        set xs [lsort -real [concat {*}$rows]]
        set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch)}]
        set best ""
        foreach direction {1 -1} {
            set candidate $slot
            while {$candidate in $taken || $candidate in $blocked} {
                incr candidate $direction
            }
            set cost 0
            foreach row_xs $rows {
                set all [concat $row_xs [expr {$candidate * $column_pitch}]]
                set cost [expr {$cost + [tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]}]
            }
            if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {
                set best [list $candidate $cost]
            }
        }
        lappend taken [lindex $best 0]
        dict set columns $net [snap [expr {[lindex $best 0] * $column_pitch}]]
    }
    return $columns
}

proc layout::draw_column {x ys {ends {}}} {
    variable column_width
    set span [lsort -real [concat $ys $ends]]
    rect m4 [expr {$x - $column_width / 2.0}] [expr {[lindex $span 0] - 0.165}] \
        [expr {$x + $column_width / 2.0}] [expr {[lindex $span end] + 0.165}]
    foreach y $ys {
        via3 $x $y
    }
}

# Labels on a net's track, as a port when it has a number.
proc layout::track_label {net x y {port 0}} {
    variable track_width
    box values [um [expr {$x + 0.05}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.35}]] [um [expr {$y + 0.1}]]
    label $net c metal3
    if {$port > 0} {
        port make $port
    }
}

proc layout::drc_report {} {
    select top cell
    drc catchup
    drc check
    drc catchup
    set count [drc list count total]
    set why [drc listall why]
    foreach {text boxes} $why {
        say "drc: [llength $boxes] x $text, first at [lindex $boxes 0]"
    }
    return $count
}

# Text on a layer that the GDS writer has no label rule for, added straight to the stream.
proc layout::gds_real {bytes} {
    binary scan $bytes Wu raw
    set exponent [expr {($raw >> 56) & 0x7f}]
    set mantissa [expr {$raw & 0x00ffffffffffffff}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**($exponent - 64)}]
    return [expr {($raw >> 63) ? -$value : $value}]
}

proc layout::gds_text {path cellname text layer texttype x y} {
    set stream [open $path rb]
    set data [read $stream]
    close $stream

    set position 0
    set current ""
    set user_per_db 0.001
    set insert -1
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4} break
        if {$type == 0x03} {
            set user_per_db [gds_real [string range $data [expr {$position + 4}] [expr {$position + 11}]]]
        } elseif {$type == 0x06} {
            set current [string trimright [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]] "\0"]
        } elseif {$type == 0x07 && $current eq $cellname} {
            set insert $position
            break
        }
        incr position $length
    }
    if {$insert < 0} {
        fail "no structure $cellname in $path"
    }

    set name $text
    if {[string length $name] % 2} {
        append name "\0"
    }
    set element [binary format Scc 4 0x0c 0]
    append element [binary format SccS 6 0x0d 2 $layer]
    append element [binary format SccS 6 0x16 2 $texttype]
    append element [binary format SccII 12 0x10 3 \
        [expr {round($x / $user_per_db)}] [expr {round($y / $user_per_db)}]]
    append element [binary format Scc [expr {4 + [string length $name]}] 0x19 6] $name
    append element [binary format Scc 4 0x11 0]
    set data "[string range $data 0 [expr {$insert - 1}]]$element[string range $data $insert end]"
    set stream [open $path wb]
    puts -nonewline $stream $data
    close $stream
}

# Redraw a ringed device with its ring stretched to a given centreline height.
proc layout::stretch_device {cellname device options height} {
    set trial [draw_device $cellname $device [dict merge $options [dict create set_y_to_guard 1.0]]]
    lassign [dict get $trial ring] x1 y1 x2 y2
    set guard [snap [expr {1.0 + ($height - ($y2 - $y1)) / 2.0}]]
    set result [draw_device $cellname $device [dict merge $options [dict create set_y_to_guard $guard]]]
    lassign [dict get $result ring] x1 y1 x2 y2
    if {abs(($y2 - $y1) - $height) > 1e-6} {
        fail "$cellname: ring height [expr {$y2 - $y1}] um, wanted $height um"
    }
    return $result
}
