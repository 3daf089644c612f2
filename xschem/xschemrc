# jelsa-sizer xschem set-up

# Load the kit's libraries
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set JELSA_ROOT [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$JELSA_ROOT/xschem
set netlist_dir $JELSA_ROOT/build/xschem

# Read one device size from the sizing JSON
proc jelsa_size {cell group key} {
  package require json
  global JELSA_ROOT
  set stream [open $JELSA_ROOT/sizing/$cell.json]
  set doc [::json::json2dict [read $stream]]
  close $stream
  return [dict get $doc devices $group $key]
}

# Read one value of the DAC sizing, following object keys and list indices. The parsed file is kept
# until it changes, because a netlist of the DAC reads it a few hundred times.
proc jelsa_dac {args} {
  package require json
  global JELSA_ROOT jelsa_dac_cache
  set path $JELSA_ROOT/sizing/dac.json
  set stamp [file mtime $path]
  if {![info exists jelsa_dac_cache] || [lindex $jelsa_dac_cache 0] != $stamp} {
    set stream [open $path]
    set jelsa_dac_cache [list $stamp [::json::json2dict [read $stream]]]
    close $stream
  }
  set value [lindex $jelsa_dac_cache 1]
  foreach key $args {
    if {[string is integer -strict $key]} {
      if {$key < 0 || $key >= [llength $value]} { error "dac.json: no index $key in $args" }
      set value [lindex $value $key]
    } else {
      if {![dict exists $value $key]} { error "dac.json: no key $key in $args" }
      set value [dict get $value $key]
    }
  }
  return $value
}

# Read one value per bit for a cell with a bit parameter: the word bit in the path stands for the index.
# A value that differs between bits becomes a selection on bit, which the simulator evaluates per instance.
proc jelsa_dac_bit {args} {
  set index [lsearch -exact $args bit]
  if {$index < 0} { error "jelsa_dac_bit: no bit in $args" }
  set values {}
  for {set bit 0} {$bit < [jelsa_dac bits]} {incr bit} {
    lappend values [jelsa_dac {*}[lreplace $args $index $index $bit]]
  }
  if {[llength [lsort -unique -real $values]] == 1} { return [lindex $values 0] }
  set select [lindex $values end]
  for {set bit [expr {[llength $values] - 2}]} {$bit >= 0} {incr bit -1} {
    set select "bit==$bit ? [lindex $values $bit] : $select"
  }
  return '$select'
}

# Write the W, L and nf of one device of a cell with a bit parameter as subcircuit parameters named
# NAME_w, NAME_l and NAME_nf, so that the schematic shows short names in place of the selections
proc jelsa_dac_bit_params {name args} {
  set words {}
  foreach key {w l nf} {
    lappend words "${name}_$key=[jelsa_dac_bit {*}$args $key]"
  }
  return ".param [join $words { }]"
}
