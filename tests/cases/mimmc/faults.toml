# Edits of the netlisted testbench build/xschem/tb_mim_mc.spice, each of which breaks one run.
# An insert goes on a line of its own above the line "before"; drop removes every line that holds its text.

[ngspice_error]
before = "print all"
insert = "let broken = no_such_vector"

# The quotes keep the comma, which echo would otherwise print as a space
[garbled_value]
before = "print all"
insert = 'echo "v2x2_7a#branch = -0.0000000000e+00,5.81x9e-08"'

[missing_size]
drop = "8x8"
