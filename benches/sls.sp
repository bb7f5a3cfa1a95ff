kistack_sls bench: static shifter from the trigger inverters into the driver's input
vdd3 vdd3 0 {vdd}
vddl vddl 0 {vlogic}

* the driver loads run from rails of their own, so the idle current is the shifter's alone
vdd3_load vdd3_load 0 {vdd}
vhv_load vhv_load 0 {vhv}

* trigger through the kit inverters, from a logic driver of about 200 ohm
vtrig trig_src 0 pulse(0 {vlogic} 200n 1n 1n 300n 2u)
rtrig trig_src trig 200
xinvb ab trig vddl 0 sg13g2_inv_1
xinva a ab vddl 0 sg13g2_inv_1

* the pulser's loads on the trigger phases
xca a 0 cap_cmim w=5.8u l=5.8u
xcab ab 0 cap_cmim w=5.8u l=5.8u

xdut a ab y vddl vdd3 0 kistack_sls

* next stage: the driver's input, with mn1 held on and the pmos stack off
xload y pcmd ncmd vdd3_load vhv_load out vhv_load vdd3_load 0 kistack_driver
cw_y y 0 20f
ccmut out 0 15p
rcmut out 0 80k

* power-up copies, trigger held low and high, each into its own driver
vramp3 vdd3r 0 pwl(0 0 1u {vdd})
vrampl vddlr 0 pwl(0 0 1u {vlogic})
vramph vhvr 0 pwl(0 0 1u {vhv})

xinvb0 ab0 0 vddlr 0 sg13g2_inv_1
xinva0 a0 ab0 vddlr 0 sg13g2_inv_1
xdut0 a0 ab0 y0 vddlr vdd3r 0 kistack_sls
xload0 y0 pcmd0 ncmd0 vdd3r vhvr out0 vhvr vdd3r 0 kistack_driver
cw_y0 y0 0 20f
ccmut0 out0 0 15p
rcmut0 out0 0 80k

xinvb1 ab1 vddlr vddlr 0 sg13g2_inv_1
xinva1 a1 ab1 vddlr 0 sg13g2_inv_1
xdut1 a1 ab1 y1 vddlr vdd3r 0 kistack_sls
xload1 y1 pcmd1 ncmd1 vdd3r vhvr out1 vhvr vdd3r 0 kistack_driver
cw_y1 y1 0 20f
ccmut1 out1 0 15p
rcmut1 out1 0 80k

.control
set num_threads=1
save trig a ab y xdut.q xdut.qb xdut.yb y0 y1 vdd3 vddl vdd3#branch vddl#branch
tran 50p 1.6u 0 0.25n
write sls.raw

let half_l = v(vddl)[0] / 2
let half_3 = v(vdd3)[0] / 2

* trigger 50 % to y 50 %, kit inverters included
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(trig) val=$&half_l rise=1 targ v(y) val=$&half_3 rise=1 > meas.log
meas tran delay_fall trig v(trig) val=$&half_l fall=1 targ v(y) val=$&half_3 fall=1 >> meas.log
if delay_rise > 0
  let delay_rise_ns = delay_rise * 1e9
  echo "delay_rise_ns = $&delay_rise_ns"
else
  echo "error: no rising edge on y"
end
if delay_fall > 0
  let delay_fall_ns = delay_fall * 1e9
  echo "delay_fall_ns = $&delay_fall_ns"
else
  echo "error: no falling edge on y"
end

* idle supply current, worse of the two states
let i_low = 1
let i_high = 1
meas tran i_low avg vdd3#branch from=100n to=190n >> meas.log
meas tran i_high avg vdd3#branch from=400n to=490n >> meas.log
if i_low < 1 and i_high < 1
  let ivdd3_idle_ua = max(abs(i_low), abs(i_high)) * 1e6
  echo "ivdd3_idle_ua = $&ivdd3_idle_ua"
end

* y after the rail ramp, share of vdd3
let y_ramp_low_pct = v(y0)[length(y0) - 1] / v(vdd3)[0] * 100
let y_ramp_high_pct = v(y1)[length(y1) - 1] / v(vdd3)[0] * 100
echo "y_ramp_low_pct = $&y_ramp_low_pct"
echo "y_ramp_high_pct = $&y_ramp_high_pct"
.endc
.end
