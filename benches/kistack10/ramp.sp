kistack10 ramp bench: the three rails from zero over 1 us with the trigger low
vhv10 vhv10 0 pwl(0 0 100n 0 1100n {vhv10})
vhv vhv 0 pwl(0 0 100n 0 1100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n 0 1100n {vdd})
vddl vddl 0 {vlogic}

vtrig trig_src 0 0
rtrig trig_src trig 200

xdut trig out vddl vdd3 vhv vhv10 0 kistack10_pulser

ccmut out 0 15p
rcmut out 0 80k

.include circuits/kistack10_pulser.spice

.control
tran 0.5n 3100n
write ramp.raw
.endc
.end
