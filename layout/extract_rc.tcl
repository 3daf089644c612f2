# Comparator rc extraction

if {[info exists env(JELSA_ROOT)]} {
    set root [file normalize $env(JELSA_ROOT)]
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}

set cellname comparator
set gds [file join $root build gds comparator.gds]
set rundir [file join $root build extracted comparator_rc]
set netlist [file join $rundir comparator.spice]

# The supply nets get no resistors, which cuts the resistor count several times over.
set supplies {VSSA VDDA VDDL}

proc say {message} {
    puts stdout "extract_rc: $message"
    flush stdout
}

proc fail {message} {
    puts stderr "extract_rc: ERROR $message"
    flush stderr
    exit 1
}

proc port_names {} {
    set names {}
    set index [port first]
    while {$index >= 0} {
        lappend names [port $index name]
        set next [port $index next]
        if {$next <= $index} break
        set index $next
    }
    return $names
}

# Ports of the written netlist and the nets that carry resistors
proc read_netlist {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    regsub -all {\n\+} $text " " text

    set ports {}
    set wired {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+\S+\s*(.*)$} $line -> names]} {
            set ports [regexp -all -inline {\S+} $names]
        } elseif {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s} $line -> first second]} {
            foreach node [list $first $second] {
                regsub {\.[nt][0-9]+$} $node "" net
                dict set wired $net 1
            }
        }
    }
    return [list $ports [dict keys $wired]]
}

proc build {} {
    global gds rundir netlist cellname supplies

    # Read the layout
    if {![file exists $gds]} {
        fail "no layout $gds (run make layout first)"
    }
    file mkdir $rundir
    cd $rundir
    file delete -force {*}[glob -nocomplain *.ext *.spice]
    crashbackups stop
    drc off
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cellname] < 0} {
        fail "no cell $cellname in $gds"
    }
    load $cellname
    select top cell
    expand
    set ports [port_names]
    say "read $gds, ports $ports"

    # Extract as signoff does, with resistance
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract do resistance
    extract do aliases
    extract all

    # extresist ignore takes one net a call and drops any further names without a word.
    foreach net $supplies {
        extresist ignore $net
    }
    extresist all
    ext2spice extresist on
    ext2spice -o $netlist

    # Check the ports and the supplies
    if {![file exists $netlist]} {
        fail "Magic wrote no netlist $netlist"
    }
    lassign [read_netlist $netlist] written wired
    if {$written ne $ports} {
        fail "the netlist has the ports {$written}, the layout {$ports}"
    }
    foreach net $supplies {
        if {$net ni $ports} {
            fail "supply $net is no port of $cellname"
        }
        if {$net in $wired} {
            fail "supply $net carries resistors"
        }
    }
    if {![llength $wired]} {
        fail "Magic wrote no resistor"
    }
    say "[llength $wired] nets with resistors, none on $supplies"
    say "wrote $netlist"
}

# Magic reports a script error and carries on, so stop with a failing status instead.
if {[catch build message]} {
    fail "$message\n$::errorInfo"
}
quit -noprompt
