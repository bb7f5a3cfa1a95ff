kistack ramp bench: both rails from zero over 1 us with the trigger low
vhv vhv 0 pwl(0 0 100n 0 1100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n 0 1100n {vdd})
vddl vddl 0 {vlogic}

vtrig trig_src 0 0
rtrig trig_src trig 200

xdut trig out vddl vdd3 vhv 0 kistack_pulser

ccmut out 0 15p
rcmut out 0 80k

.include circuits/kistack_pulser.spice

.control
tran 0.5n 3100n
write ramp.raw
.endc
.end
