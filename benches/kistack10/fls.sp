kistack10 fls bench: floating shifter of the 10 V pulser, from the PCMD gate into MP1's gate

* rails ramp together over 1 us, then hold
vhv10 vhv10 0 pwl(0 0 1u {vhv10})
vhv vhv 0 pwl(0 0 1u {vhv})
vdd3 vdd3 0 pwl(0 0 1u {vdd})

* current probes on the shifter's own rails
vmhv10 vhv10 vhv10_fls 0
vmhv vhv vhv_fls 0
vm3 vdd3 vdd3_fls 0

* in3 as the static shifter gives it: low through the ramp and 2 us after it, high for
* 2.2 us, three 384 ns pulses at 1.25 MHz, then short pulses alone (2 to 12 ns at in3,
* 100 ns apart) and 2 ns after a normal pulse (1, 2, 4 and 8 ns)
vin in_src 0 pwl(0 0 3000n 0 3001n {vdd} 5200n {vdd}
+ 5201n 0 5600n 0 5601n {vdd} 5984n {vdd}
+ 5985n 0 6400n 0 6401n {vdd} 6784n {vdd}
+ 6785n 0 7200n 0 7201n {vdd} 7584n {vdd}
+ 7585n 0 8000n 0 8000.2n {vdd} 8002n {vdd}
+ 8002.2n 0 8100n 0 8100.2n {vdd} 8103n {vdd}
+ 8103.2n 0 8200n 0 8200.2n {vdd} 8204n {vdd}
+ 8204.2n 0 8300n 0 8300.2n {vdd} 8305n {vdd}
+ 8305.2n 0 8400n 0 8400.2n {vdd} 8406n {vdd}
+ 8406.2n 0 8500n 0 8500.2n {vdd} 8508n {vdd}
+ 8508.2n 0 8600n 0 8600.2n {vdd} 8610n {vdd}
+ 8610.2n 0 8700n 0 8700.2n {vdd} 8712n {vdd}
+ 8712.2n 0 8800n 0 8801n {vdd} 9184n {vdd}
+ 9185n 0 9187n 0 9187.2n {vdd} 9188n {vdd}
+ 9188.2n 0 9300n 0 9301n {vdd} 9684n {vdd}
+ 9685n 0 9687n 0 9687.2n {vdd} 9689n {vdd}
+ 9689.2n 0 9800n 0 9801n {vdd} 10184n {vdd}
+ 10185n 0 10187n 0 10187.2n {vdd} 10191n {vdd}
+ 10191.2n 0 10300n 0 10301n {vdd} 10684n {vdd}
+ 10685n 0 10687n 0 10687.2n {vdd} 10695n {vdd}
+ 10695.2n 0)
xmn_s1 in_b in_src 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_s1 in_b in_src vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmn_s2 in3 in_b 0 0 sg13_hv_nmos w=2u l=0.6u
xmp_s2 in3 in_b vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u

* the 10 v driver's pcmd gate feeds the shifter, whose gp drives mp1 into the cmut
xdrv in3 pcmd ncmd gn gp out vhv10 vhv vdd3 0 kistack10_driver
xchain ncmd gn vdd3 0 kistack10_nchain
ccmut out 0 15p
rcmut out 0 80k
xdut pcmd gp vhv10_fls vhv_fls vdd3_fls 0 kistack10_fls

* wire estimates of the pulser
cw_pcmd pcmd 0 20f
cw_gn gn 0 50f
cw_gp gp 0 50f

.control
set num_threads=1
* every node is saved for the stress of each device; steps of up to 0.5 ns keep the
* long holds short, and the edges are resolved by the step control
tran 0.1n 10.8u 0 0.5n
write fls.raw

* thresholds
let vdd_v = -1
let vhv_v = -1
let vhv10_v = -1
meas tran vdd_v find v(vdd3) at=2u
meas tran vhv_v find v(vhv) at=2u
meas tran vhv10_v find v(vhv10) at=2u
let in_mid = vdd_v/2
let gp_mid = (vhv_v + vhv10_v)/2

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

* gp edges into mp1, 10 to 90 % of vhv..vhv10
let gp_10 = vhv_v + 0.1*(vhv10_v - vhv_v)
let gp_90 = vhv_v + 0.9*(vhv10_v - vhv_v)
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
let vhv10_held = -1
meas tran qb_held find v(xdut.qb) at=2.99u
meas tran q_held find v(xdut.q) at=5.19u
meas tran vhv10_held find v(vhv10) at=5.19u
if qb_held > 0 & q_held > 0 & vhv10_held > 0
  let high_node_drop_mv = (vhv10_held - q_held)*1e3
  if qb_held < q_held
    let high_node_drop_mv = (vhv10_held - qb_held)*1e3
  end
  echo "high_node_drop_mv = $&high_node_drop_mv"
else
  echo "error: latch hold measures failed"
end

* gp parked after the ramp
let gp_parked = -1
meas tran gp_parked find v(gp) at=2.95u
if gp_parked > 0
  let ramp_gp_drop_mv = (vhv10_v - gp_parked)*1e3
  echo "ramp_gp_drop_mv = $&ramp_gp_drop_mv"
else
  echo "error: parked gp measure failed"
end

* the shifter's rail currents, pulsing over three periods and parked low
let i10_avg = 1
let ihv_avg = 1
let i3_avg = 1
let i10_low = 1
let ihv_low = 1
let i3_low = 1
meas tran i10_avg avg i(vmhv10) from=5.6u to=8u
meas tran ihv_avg avg i(vmhv) from=5.6u to=8u
meas tran i3_avg avg i(vm3) from=5.6u to=8u
meas tran i10_low avg i(vmhv10) from=2.5u to=2.99u
meas tran ihv_low avg i(vmhv) from=2.5u to=2.99u
meas tran i3_low avg i(vm3) from=2.5u to=2.99u
if i10_avg < 1 & ihv_avg < 1 & i3_avg < 1 & i10_low < 1 & ihv_low < 1 & i3_low < 1
  let ivhv10_ua = i10_avg*1e6
  let ivhv_ua = ihv_avg*1e6
  let ivdd3_ua = i3_avg*1e6
  let power_uw = (vhv10_v*i10_avg + vhv_v*ihv_avg + vdd_v*i3_avg)*1e6
  let ivhv10_parked_ua = i10_low*1e6
  let ivhv_parked_ua = ihv_low*1e6
  let ivdd3_parked_ua = i3_low*1e6
  let ihv_parked_ua = (i10_low + ihv_low)*1e6
  echo "ivhv10_ua = $&ivhv10_ua"
  echo "ivhv_ua = $&ivhv_ua"
  echo "ivdd3_ua = $&ivdd3_ua"
  echo "power_uw = $&power_uw"
  echo "ivhv10_parked_ua = $&ivhv10_parked_ua"
  echo "ivhv_parked_ua = $&ivhv_parked_ua"
  echo "ivdd3_parked_ua = $&ivdd3_parked_ua"
  echo "ihv_parked_ua = $&ihv_parked_ua"
else
  echo "error: rail current measures failed"
end

* short pulses: pcmd width in each slot, zero where in3 was too short to pass the gate
let above = v(pcmd) gt in_mid
let short_min = 1
let short_max = 0
let short_count = 0
let slot = 0
while slot < 12
  let slot_from = 7.99e-6 + slot*0.1e-6
  let slot_to = slot_from + 50e-9
  if slot >= 8
    let slot_from = 9.186e-6 + (slot - 8)*0.5e-6
    let slot_to = slot_from + 30e-9
  end
  let width = -1
  meas tran width integ above from=$&slot_from to=$&slot_to
  if width > 0.1e-9
    let short_count = short_count + 1
    if width < short_min
      let short_min = width
    end
    if width > short_max
      let short_max = width
    end
  end
  let slot = slot + 1
end
let short_pcmd_count = short_count
let short_pcmd_min_ns = short_min*1e9
let short_pcmd_max_ns = short_max*1e9
echo "short_pcmd_count = $&short_pcmd_count"
echo "short_pcmd_min_ns = $&short_pcmd_min_ns"
echo "short_pcmd_max_ns = $&short_pcmd_max_ns"

* after each short pulse the latch must be back low, gp at vhv10
let gp_ok = vhv10_v - 0.1*(vhv10_v - vhv_v)
let short_state_errors = 0
let slot = 0
while slot < 12
  let at_time = 8.09e-6 + slot*0.1e-6
  if slot >= 8
    let at_time = 9.29e-6 + (slot - 8)*0.5e-6
  end
  let gp_check = -1
  meas tran gp_check find v(gp) at=$&at_time
  if gp_check < gp_ok
    let short_state_errors = short_state_errors + 1
  end
  let slot = slot + 1
end
echo "short_state_errors = $&short_state_errors"

* floating n+ nodes against the substrate, and the kick capacitors
let nplus_max_v = vecmax(v(gp))
foreach node q qb buf1 buf2 upper_q upper_qb
  let top = vecmax(v(xdut.$node))
  if top > nplus_max_v
    let nplus_max_v = top
  end
end
let kick_mim_max_v = vecmax(v(xdut.kgate_q) - v(xdut.kick_q))
let top = vecmax(v(xdut.kgate_qb) - v(xdut.kick_qb))
if top > kick_mim_max_v
  let kick_mim_max_v = top
end
echo "nplus_max_v = $&nplus_max_v"
echo "kick_mim_max_v = $&kick_mim_max_v"
.endc

.end
