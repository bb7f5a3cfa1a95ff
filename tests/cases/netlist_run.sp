* two-level hierarchy with includes, comments and continuations
.lib /nonexistent/models/cornerMOShv.lib mos_tt
.include "netlist_cells.spice"
.INCLUDE tests/cases/netlist_blocks.spice
.param vhv=6.6 vdd = 3.3
VHV vhv 0 {vhv}
rin trig0 trig 1k ; source impedance
XDUT trig OUT vhv 0 $ device under test
* comment inside a continued line
+ kistack_top
.control
tran 1n 10n
xcontrol a b nokit_cell
.endc
.end
xafter a b nokit_cell
