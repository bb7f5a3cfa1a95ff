kistack short-pulse bench: trigger pulses from 1 ns up, alone and right after a normal pulse
* rails rise over 100 ns, so the operating point is the unpowered one
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vlogic})

* trigger from a logic driver of about 200 ohm, widths at 50 % and 0.5 ns edges
* alone: 1, 2, 4, 8, 16 and 40 ns, every 180 ns from 400 ns
* after a normal pulse: a 384 ns pulse every 580 ns from 1500 ns, each followed by
* one short pulse of the same widths 10 ns after its fall, while out is falling
vtrig trig_src 0 pwl(
+ 0 0 400n 0 400.5n {vlogic} 401n {vlogic} 401.5n 0 580n 0 580.5n {vlogic} 582n {vlogic} 582.5n 0
+ 760n 0 760.5n {vlogic} 764n {vlogic} 764.5n 0 940n 0 940.5n {vlogic} 948n {vlogic} 948.5n 0
+ 1120n 0 1120.5n {vlogic} 1136n {vlogic} 1136.5n 0 1300n 0 1300.5n {vlogic} 1340n {vlogic}
+ 1340.5n 0 1500n 0 1501n {vlogic} 1884n {vlogic} 1885n 0 1894.25n 0 1894.75n {vlogic}
+ 1895.25n {vlogic} 1895.75n 0 2080n 0 2081n {vlogic} 2464n {vlogic} 2465n 0 2474.25n 0
+ 2474.75n {vlogic} 2476.25n {vlogic} 2476.75n 0 2660n 0 2661n {vlogic} 3044n {vlogic} 3045n 0
+ 3054.25n 0 3054.75n {vlogic} 3058.25n {vlogic} 3058.75n 0 3240n 0 3241n {vlogic} 3624n {vlogic}
+ 3625n 0 3634.25n 0 3634.75n {vlogic} 3642.25n {vlogic} 3642.75n 0 3820n 0 3821n {vlogic}
+ 4204n {vlogic} 4205n 0 4214.25n 0 4214.75n {vlogic} 4230.25n {vlogic} 4230.75n 0 4400n 0
+ 4401n {vlogic} 4784n {vlogic} 4785n 0 4794.25n 0 4794.75n {vlogic} 4834.25n {vlogic} 4834.75n 0)
rtrig trig_src trig 200

xdut trig out vddl vdd3 vhv 0 kistack_pulser

ccmut out 0 15p
rcmut out 0 80k

.include circuits/kistack_pulser.spice

.control
tran 0.1n 5000n 300n 0.5n
write shortpulse.raw
.endc
.end
