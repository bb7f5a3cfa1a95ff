kistack10_nchain bench: chain into the 10 V driver's nmos stack
* rails rise over 100 ns, so the operating point is the unpowered one
vdd3 vdd3 0 pwl(0 0 100n {vdd})
vdd3_load vdd3_load 0 pwl(0 0 100n {vdd})
vhv vhv 0 pwl(0 0 100n {vhv})
vhv10 vhv10 0 pwl(0 0 100n {vhv10})

* ncmd from a gate like the driver's ncmd nor
vcmd cmd 0 pulse(0 {vdd} 300n 1n 1n 200n 1u)
xmnc in cmd 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xmpc in cmd vdd3_load vdd3_load sg13_hv_pmos w=4u l=0.5u ng=1
cw_in in 0 20f

xdut in gn vdd3 0 kistack10_nchain

* next stage: the 10 V driver, its input held low so that pcmd stays low and gp tied to vhv10 so that the pmos stack stays off
xload 0 pcmd ncmd gn vhv10 out vhv10 vhv vdd3_load 0 kistack10_driver
cw_gn gn 0 50f
ccmut out 0 15p
rcmut out 0 80k

.control
set num_threads=1
save in gn xdut.n1 xdut.n2 xdut.n3 out vdd3 vdd3#branch
tran 50p 800n 0 0.25n
write nchain.raw

let half = v(vdd3)[length(vdd3) - 1] / 2
let low = v(vdd3)[length(vdd3) - 1] * 0.1
let high = v(vdd3)[length(vdd3) - 1] * 0.9

* in 50 % to gn 50 %
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(in) val=$&half rise=1 targ v(gn) val=$&half rise=1 from=200n > meas.log
meas tran delay_fall trig v(in) val=$&half fall=1 targ v(gn) val=$&half fall=1 from=200n >> meas.log
if delay_rise > 0
  let delay_rise_ns = delay_rise * 1e9
  echo "delay_rise_ns = $&delay_rise_ns"
else
  echo "error: no rising edge on gn"
end
if delay_fall > 0
  let delay_fall_ns = delay_fall * 1e9
  echo "delay_fall_ns = $&delay_fall_ns"
else
  echo "error: no falling edge on gn"
end

* gn edges, 10 to 90 %
let gn_rise = -1
let gn_fall = -1
meas tran gn_rise trig v(gn) val=$&low rise=1 targ v(gn) val=$&high rise=1 from=200n >> meas.log
meas tran gn_fall trig v(gn) val=$&high fall=1 targ v(gn) val=$&low fall=1 from=200n >> meas.log
if gn_rise > 0
  let gn_rise_ns = gn_rise * 1e9
  echo "gn_rise_ns = $&gn_rise_ns"
end
if gn_fall > 0
  let gn_fall_ns = gn_fall * 1e9
  echo "gn_fall_ns = $&gn_fall_ns"
end

* idle supply current, worse of the two states
let i_low = 1
let i_high = 1
meas tran i_low avg vdd3#branch from=200n to=290n >> meas.log
meas tran i_high avg vdd3#branch from=400n to=490n >> meas.log
if i_low < 1 and i_high < 1
  let ivdd3_idle_ua = max(abs(i_low), abs(i_high)) * 1e6
  echo "ivdd3_idle_ua = $&ivdd3_idle_ua"
end
.endc
.end
