kistack10 parked bench: output held low, every rail's current and the device stress
* rails rise over 100 ns, so the operating point is the unpowered one
vhv10 vhv10 0 pwl(0 0 100n {vhv10})
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vlogic})

vtrig trig_src 0 0
rtrig trig_src trig 200

xdut trig out vddl vdd3 vhv vhv10 0 kistack10_pulser

ccmut out 0 15p
rcmut out 0 80k

.include circuits/kistack10_pulser.spice

.control
tran 1n 4u
write parked.raw
.endc
.end
