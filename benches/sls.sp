kistack_sls bench
vdd3 vdd3 0 {vdd}
vddl vddl 0 {vlogic}

* trigger through the kit inverters
vtrig trig 0 pulse(0 {vlogic} 200n 1n 1n 300n 2u)
xinvb ab trig vddl 0 sg13g2_inv_1
xinva a ab vddl 0 sg13g2_inv_1

* shifter into its load
xdut a ab y vddl vdd3 0 kistack_sls
xmnl yl y 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xmpl yl y vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u ng=1
cwire y 0 30f
cnext yl 0 5f

* power-up copies, trigger held low and high
vramp3 vdd3r 0 pwl(0 0 1u {vdd})
vrampl vddlr 0 pwl(0 0 1u {vlogic})
xinvb0 ab0 0 vddlr 0 sg13g2_inv_1
xinva0 a0 ab0 vddlr 0 sg13g2_inv_1
xdut0 a0 ab0 y0 vddlr vdd3r 0 kistack_sls
xmnl0 yl0 y0 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xmpl0 yl0 y0 vdd3r vdd3r sg13_hv_pmos w=4u l=0.5u ng=1
cwire0 y0 0 30f
xinvb1 ab1 vddlr vddlr 0 sg13g2_inv_1
xinva1 a1 ab1 vddlr 0 sg13g2_inv_1
xdut1 a1 ab1 y1 vddlr vdd3r 0 kistack_sls
xmnl1 yl1 y1 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xmpl1 yl1 y1 vdd3r vdd3r sg13_hv_pmos w=4u l=0.5u ng=1
cwire1 y1 0 30f

.control
set num_threads=1
save a ab y y0 y1 vdd3 vddl vdd3#branch
tran 20p 1.6u

let half_l = v(vddl)[0] / 2
let half_3 = v(vdd3)[0] / 2

* a 50 % to y 50 %
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(a) val=$&half_l rise=1 targ v(y) val=$&half_3 rise=1 > meas.log
meas tran delay_fall trig v(a) val=$&half_l fall=1 targ v(y) val=$&half_3 fall=1 >> meas.log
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
