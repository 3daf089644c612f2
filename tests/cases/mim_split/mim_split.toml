# Split MIM array test cell, extraction only
kind = "analog"
kit = "sky130"
name = "mim_split-$parasitics"

[vars]
parasitics = "c"

[[cell]]
name = "mim_split"
layout = "build/gds/mim_split.gds"
schematic = ["tests/cases/mim_split/mim_split.spice"]
parasitics = "$parasitics"
