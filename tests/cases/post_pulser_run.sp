* toy pulser with a mim capacitor for the post-processing tests
.include post_pulser_cells.spice
vhv vhv 0 6.6
vdd3 vdd3 0 3.3
vddl vddl 0 1.2
xdut trig out vddl vdd3 vhv 0 kistack_toy
.end
