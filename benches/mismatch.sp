kistack mismatch bench: one trigger pulse, delays only
* rails rise over 100 ns, so the operating point is the unpowered one
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vlogic})

vtrig trig_src 0 pwl(0 0 400n 0 401n {vlogic} 784n {vlogic} 785n 0)
rtrig trig_src trig 200

xdut trig out vddl vdd3 vhv 0 kistack_pulser

ccmut out 0 15p
rcmut out 0 80k

.include circuits/kistack_pulser.spice

.save v(trig) v(out) v(vhv) v(vddl)
.control
tran 0.1n 1200n 300n 0.5n
write mismatch.raw
.endc
.end
