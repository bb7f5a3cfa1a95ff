kistack pulse bench: three trigger pulses into the CMUT model
* rails rise over 100 ns, so the operating point is the unpowered one
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vlogic})

* trigger, 384 ns at 50 %, 1.25 MHz, from a logic driver of about 200 ohm
vtrig trig_src 0 pwl(0 0 400n 0 401n {vlogic} 784n {vlogic} 785n 0 1200n 0 1201n {vlogic} 1584n {vlogic} 1585n 0 2000n 0 2001n {vlogic} 2384n {vlogic} 2385n 0)
rtrig trig_src trig 200

xdut trig out vddl vdd3 vhv 0 kistack_pulser

* cmut element, its capacitance a parameter for the load sweep
.param cmut=15p
ccmut out 0 {cmut}
rcmut out 0 80k

.include circuits/kistack_pulser.spice

.control
tran 0.1n 2850n 300n 0.5n
write pulse.raw
.endc
.end
