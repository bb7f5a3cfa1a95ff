fls bench: floating shifter into the gate of MP1

* rails ramp together over 1 us, then hold
vhv vhv 0 pwl(0 0 1u {vhv})
vdd3 vdd3 0 pwl(0 0 1u {vdd})
vdrv vdrv 0 pwl(0 0 1u {vdd})

* pcmd: 2.2 us high, 2.2 us low, then three 384 ns pulses at 1.25 MHz
vcmd cmd 0 pwl(0 0 2.5u 0 2.501u {vdd} 4.7u {vdd} 4.701u 0
+ 6.9u 0 6.901u {vdd} 7.284u {vdd} 7.285u 0
+ 7.7u 0 7.701u {vdd} 8.084u {vdd} 8.085u 0
+ 8.5u 0 8.501u {vdd} 8.884u {vdd} 8.885u 0)

* pcmd gate in the driver
xmn_drv1 cmdb cmd 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_drv1 cmdb cmd vdrv vdrv sg13_hv_pmos w=2u l=0.5u
xmn_drv2 in cmdb 0 0 sg13_hv_nmos w=2u l=0.6u
xmp_drv2 in cmdb vdrv vdrv sg13_hv_pmos w=4u l=0.5u

x1 in gp vhv vdd3 0 kistack_fls

* mp1 gate and its wire
xmp1 vhv gp vhv vhv sg13_hv_pmos w=80u l=0.5u ng=8
cwire gp 0 50f

.control
set num_threads=1
save in gp vhv vdd3 i(vhv) i(vdd3) x1.inb x1.q x1.qb x1.bias_q x1.bias_qb
+ x1.casc_q x1.casc_qb x1.foot_q x1.foot_qb x1.buf1 x1.buf2
+ x1.kgate_q x1.kgate_qb
tran 0.05n 9.6u

* thresholds
meas tran vdd_v find v(vdd3) at=2u
meas tran vhv_v find v(vhv) at=2u
let in_mid = vdd_v/2
let gp_mid = (vdd_v + vhv_v)/2

* delays, each edge after a long hold and in pulsing
let fall_worst = 0
let rise_worst = 0
let fails = 0
let edge = 1
while edge <= 4
  let delay = -1
  meas tran delay trig v(in) val=$&in_mid td=2u rise=$&edge targ v(gp) val=$&gp_mid td=2u fall=$&edge
  if delay > 0
    if delay > fall_worst
      let fall_worst = delay
    end
  else
    let fails = fails + 1
  end
  let delay = -1
  meas tran delay trig v(in) val=$&in_mid td=2u fall=$&edge targ v(gp) val=$&gp_mid td=2u rise=$&edge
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

* latch high node at the end of each 2.2 us hold
meas tran q_held find v(x1.q) at=4.69u
meas tran qb_held find v(x1.qb) at=6.89u
meas tran vhv_held find v(vhv) at=6.89u
let high_node_drop_mv = (vhv_held - q_held)*1e3
if qb_held < q_held
  let high_node_drop_mv = (vhv_held - qb_held)*1e3
end
echo "high_node_drop_mv = $&high_node_drop_mv"

* gp parked after the ramp
meas tran gp_parked find v(gp) at=2.45u
let ramp_gp_drop_mv = (vhv_v - gp_parked)*1e3
echo "ramp_gp_drop_mv = $&ramp_gp_drop_mv"

* rail currents, pulsing and parked low
meas tran i3_avg avg i(vdd3) from=6.9u to=9.3u
meas tran ihv_avg avg i(vhv) from=6.9u to=9.3u
meas tran ihv_low avg i(vhv) from=6.5u to=6.89u
meas tran i3_low avg i(vdd3) from=6.5u to=6.89u
let ivdd3_ua = -i3_avg*1e6
let ivhv_ua = -ihv_avg*1e6
let ivhv_parked_ua = -ihv_low*1e6
let ivdd3_parked_ua = -i3_low*1e6
echo "ivdd3_ua = $&ivdd3_ua"
echo "ivhv_ua = $&ivhv_ua"
echo "ivhv_parked_ua = $&ivhv_parked_ua"
echo "ivdd3_parked_ua = $&ivdd3_parked_ua"

* device stress: half the sum of |vds|, |vgs|, |vgd| is the largest of the three
let st_top_qb = (abs(v(x1.qb)-v(x1.casc_qb)) + abs(v(x1.bias_qb)-v(x1.casc_qb)) + abs(v(x1.bias_qb)-v(x1.qb)))/2
let st_top_q = (abs(v(x1.q)-v(x1.casc_q)) + abs(v(x1.bias_q)-v(x1.casc_q)) + abs(v(x1.bias_q)-v(x1.q)))/2
let st_cas_qb = (abs(v(x1.casc_qb)-v(x1.foot_qb)) + abs(v(vdd3)-v(x1.foot_qb)) + abs(v(vdd3)-v(x1.casc_qb)))/2
let st_cas_q = (abs(v(x1.casc_q)-v(x1.foot_q)) + abs(v(vdd3)-v(x1.foot_q)) + abs(v(vdd3)-v(x1.casc_q)))/2
let st_in_qb = (abs(v(x1.foot_qb)) + abs(v(in)) + abs(v(in)-v(x1.foot_qb)))/2
let st_in_q = (abs(v(x1.foot_q)) + abs(v(x1.inb)) + abs(v(x1.inb)-v(x1.foot_q)))/2
let st_mp_qb = (abs(v(x1.qb)-v(vhv)) + abs(v(x1.q)-v(vhv)) + abs(v(x1.q)-v(x1.qb)))/2
let st_mp_q = (abs(v(x1.q)-v(vhv)) + abs(v(x1.qb)-v(vhv)) + abs(v(x1.qb)-v(x1.q)))/2
let st_mn_qb = (abs(v(x1.qb)-v(vdd3)) + abs(v(x1.q)-v(vdd3)) + abs(v(x1.q)-v(x1.qb)))/2
let st_mn_q = (abs(v(x1.q)-v(vdd3)) + abs(v(x1.qb)-v(vdd3)) + abs(v(x1.qb)-v(x1.q)))/2
let st_kick_qb = (abs(v(x1.qb)-v(vhv)) + abs(v(x1.kgate_qb)-v(vhv)) + abs(v(x1.kgate_qb)-v(x1.qb)))/2
let st_kick_q = (abs(v(x1.q)-v(vhv)) + abs(v(x1.kgate_q)-v(vhv)) + abs(v(x1.kgate_q)-v(x1.q)))/2
let st_p1 = (abs(v(x1.buf1)-v(vhv)) + abs(v(x1.q)-v(vhv)) + abs(v(x1.q)-v(x1.buf1)))/2
let st_n1 = (abs(v(x1.buf1)-v(vdd3)) + abs(v(x1.q)-v(vdd3)) + abs(v(x1.q)-v(x1.buf1)))/2
let st_p2 = (abs(v(x1.buf2)-v(vhv)) + abs(v(x1.buf1)-v(vhv)) + abs(v(x1.buf1)-v(x1.buf2)))/2
let st_n2 = (abs(v(x1.buf2)-v(vdd3)) + abs(v(x1.buf1)-v(vdd3)) + abs(v(x1.buf1)-v(x1.buf2)))/2
let st_p3 = (abs(v(gp)-v(vhv)) + abs(v(x1.buf2)-v(vhv)) + abs(v(x1.buf2)-v(gp)))/2
let st_n3 = (abs(v(gp)-v(vdd3)) + abs(v(x1.buf2)-v(vdd3)) + abs(v(x1.buf2)-v(gp)))/2

* peaks over the ramp and over the pulsing
let hv_peak_v = 0
let hv_peak_ramp_v = 0
foreach dev top_qb top_q cas_qb cas_q in_qb in_q mp_qb mp_q mn_qb mn_q kick_qb kick_q p1 n1 p2 n2 p3 n3
  meas tran pk_pulse max st_$dev from=2.4u to=9.6u
  meas tran pk_ramp max st_$dev from=0 to=2.4u
  if pk_pulse > hv_peak_v
    let hv_peak_v = pk_pulse
  end
  if pk_ramp > hv_peak_ramp_v
    let hv_peak_ramp_v = pk_ramp
  end
  echo peak_{$dev}_v = $&pk_pulse
end
echo "hv_peak_v = $&hv_peak_v"
echo "hv_peak_ramp_v = $&hv_peak_ramp_v"

* floating-domain nodes above the vhv well
let well_forward_v = -10
foreach node x1.q x1.qb x1.buf1 x1.buf2 gp
  let over = vecmax(v($node) - v(vhv))
  if over > well_forward_v
    let well_forward_v = over
  end
end
echo "well_forward_v = $&well_forward_v"
.endc

.end
