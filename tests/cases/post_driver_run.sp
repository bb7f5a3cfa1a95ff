* toy driver for the post-processing tests
.include post_driver_cells.spice
vhv vhv 0 6.6
vdd3 vdd3 0 3.3
xdut out gn gp vhv vdd3 0 toy_driver
xload gp gn 0 0 sg13_hv_nmos w=1u l=0.6u
.end
