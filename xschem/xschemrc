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
