* toy driver for the post-processing tests
.include post_driver_cells.spice
vhv vhv 0 6.6
vdd3 vdd3 0 3.3
xdrv out gn gp vhv vdd3 0 toy_driver
.end
