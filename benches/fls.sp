kistack fls bench: floating shifter driven from the PCMD gate, into the gate of MP1

* rails ramp together over 1 us, then hold
vhv vhv 0 pwl(0 0 1u {vhv})
vdd3 vdd3 0 pwl(0 0 1u {vdd})

* current probes on the shifter's own rails
vmhv vhv vhv_fls 0
vm3 vdd3 vdd3_fls 0

* in3 as the static shifter gives it: low through the ramp and 2 us after it,
* high for 2.2 us, then three 384 ns pulses at 1.25 MHz
vin in_src 0 pwl(0 0 3u 0 3.001u {vdd} 5.2u {vdd} 5.201u 0
+ 5.6u 0 5.601u {vdd} 5.984u {vdd} 5.985u 0
+ 6.4u 0 6.401u {vdd} 6.784u {vdd} 6.785u 0
+ 7.2u 0 7.201u {vdd} 7.584u {vdd} 7.585u 0)
xmn_s1 in_b in_src 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_s1 in_b in_src vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmn_s2 in3 in_b 0 0 sg13_hv_nmos w=2u l=0.6u
xmp_s2 in3 in_b vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u

* the driver's pcmd gate feeds the shifter, whose gp drives mp1 into the cmut
xdrv in3 pcmd ncmd gn gp out vhv vdd3 0 kistack_driver
xchain ncmd gn vdd3 0 kistack_nchain
xdut pcmd gp vhv_fls vdd3_fls 0 kistack_fls
ccmut out 0 15p
rcmut out 0 80k

* wire estimates of the pulser
cw_pcmd pcmd 0 20f
cw_gn gn 0 50f
cw_gp gp 0 50f

.control
set num_threads=1
save in3 pcmd gp out vhv vdd3 vhv_fls vdd3_fls i(vmhv) i(vm3)
+ xdut.inb xdut.dly1 xdut.dly2 xdut.dly3 xdut.dly4
+ xdut.kick_q xdut.kick_q_s xdut.kick_qb xdut.kick_qb_s xdut.kgate_q xdut.kgate_qb
+ xdut.foot_q xdut.casc_q xdut.bias_q xdut.foot_qb xdut.casc_qb xdut.bias_qb
+ xdut.q xdut.qb xdut.buf1 xdut.buf2
tran 0.1n 8u 0 0.5n
write fls.raw

* thresholds
let vdd_v = -1
let vhv_v = -1
meas tran vdd_v find v(vdd3) at=2u
meas tran vhv_v find v(vhv) at=2u
let in_mid = vdd_v/2
let gp_mid = (vdd_v + vhv_v)/2

* delays, pcmd to gp, each edge after a long hold and pulsing
let fall_worst = 0
let rise_worst = 0
let fails = 0
let edge = 1
while edge <= 4
  let delay = -1
  meas tran delay trig v(pcmd) val=$&in_mid td=2u rise=$&edge targ v(gp) val=$&gp_mid td=2u fall=$&edge
  if delay > 0
    if delay > fall_worst
      let fall_worst = delay
    end
  else
    let fails = fails + 1
  end
  let delay = -1
  meas tran delay trig v(pcmd) val=$&in_mid td=2u fall=$&edge targ v(gp) val=$&gp_mid td=2u rise=$&edge
  if delay > 0
    if delay > rise_worst
      let rise_worst = delay
    end
  else
    let fails = fails + 1
  end
  let edge = edge + 1
end
if fails = 0
  let delay_fall_ns = fall_worst*1e9
  let delay_rise_ns = rise_worst*1e9
  let delay_skew_ns = (rise_worst - fall_worst)*1e9
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_skew_ns = $&delay_skew_ns"
else
  echo "error: $&fails delay measures failed"
end

* gp edges into mp1, 10 to 90 % of vdd3..vhv
let gp_10 = vdd_v + 0.1*(vhv_v - vdd_v)
let gp_90 = vdd_v + 0.9*(vhv_v - vdd_v)
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(gp) val=$&gp_10 td=2u rise=1 targ v(gp) val=$&gp_90 td=2u rise=1
meas tran t_fall trig v(gp) val=$&gp_90 td=2u fall=1 targ v(gp) val=$&gp_10 td=2u fall=1
if t_rise > 0 & t_fall > 0
  let gp_rise_ns = t_rise*1e9
  let gp_fall_ns = t_fall*1e9
  echo "gp_rise_ns = $&gp_rise_ns"
  echo "gp_fall_ns = $&gp_fall_ns"
else
  echo "error: gp edge measures failed"
end

* latch high node at the end of each 2 us hold, qb while in3 is low, q while it is high
let qb_held = -1
let q_held = -1
let vhv_held = -1
meas tran qb_held find v(xdut.qb) at=2.99u
meas tran q_held find v(xdut.q) at=5.19u
meas tran vhv_held find v(vhv) at=5.19u
if qb_held > 0 & q_held > 0 & vhv_held > 0
  let high_node_drop_mv = (vhv_held - q_held)*1e3
  if qb_held < q_held
    let high_node_drop_mv = (vhv_held - qb_held)*1e3
  end
  echo "high_node_drop_mv = $&high_node_drop_mv"
else
  echo "error: latch hold measures failed"
end

* gp parked after the ramp
let gp_parked = -1
meas tran gp_parked find v(gp) at=2.95u
if gp_parked > 0
  let ramp_gp_drop_mv = (vhv_v - gp_parked)*1e3
  echo "ramp_gp_drop_mv = $&ramp_gp_drop_mv"
else
  echo "error: parked gp measure failed"
end

* the shifter's rail currents, pulsing over three periods and parked low
let i3_avg = 1
let ihv_avg = 1
let i3_low = 1
let ihv_low = 1
meas tran i3_avg avg i(vm3) from=5.6u to=8u
meas tran ihv_avg avg i(vmhv) from=5.6u to=8u
meas tran i3_low avg i(vm3) from=2.5u to=2.99u
meas tran ihv_low avg i(vmhv) from=2.5u to=2.99u
if i3_avg < 1 & ihv_avg < 1 & i3_low < 1 & ihv_low < 1
  let ivdd3_ua = i3_avg*1e6
  let ivhv_ua = ihv_avg*1e6
  let ivdd3_parked_ua = i3_low*1e6
  let ivhv_parked_ua = ihv_low*1e6
  echo "ivdd3_ua = $&ivdd3_ua"
  echo "ivhv_ua = $&ivhv_ua"
  echo "ivdd3_parked_ua = $&ivdd3_parked_ua"
  echo "ivhv_parked_ua = $&ivhv_parked_ua"
else
  echo "error: rail current measures failed"
end
.endc

.end
