kistack10 sls noise: trigger inverters and static shifter at the trigger's switching point, into the 10 V driver

vdd3 vdd3 0 {vdd}
vddl vddl 0 {vlogic}

* The driver load's rails rise over 100 ns, as in the 10 V sls bench, because the operating
* point of the powered 10 v driver failed at ss_cold. The operating point and the noise are
* therefore taken with the load unpowered, and the trigger edges come after the rails.
vdd3_load vdd3_load 0 pwl(0 0 100n {vdd})
vhv_load vhv_load 0 pwl(0 0 100n {vhv})
vhv10_load vhv10_load 0 pwl(0 0 100n {vhv10})

* trigger as the pulse bench gives it, 1 ns edges behind 200 ohm
vtrig trig_src 0 dc 0 ac 1 pwl(0 0 120n 0 121n {vlogic} 160n {vlogic} 161n 0)
rtrig trig_src trig 200
xinvb ab trig vddl 0 sg13g2_inv_1
xinva a ab vddl 0 sg13g2_inv_1
xca a 0 cap_cmim w=5.8u l=5.8u
xcab ab 0 cap_cmim w=5.8u l=5.8u

xdut a ab y vddl vdd3 0 kistack_sls

* next stage, the 10 V driver's input
xload y pcmd ncmd vdd3_load vhv10_load out vhv10_load vhv_load vdd3_load 0 kistack10_driver
cw_y y 0 20f
ccmut out 0 15p
rcmut out 0 80k

.control
set num_threads=1
* klu aborts .noise
option sparse

* switching point
* The latch has no DC point with gain, and ngspice's operating point lands in a held state
* even with a nodeset on the metastable one. The point taken is where the two trigger
* phases are equal, so the input pair is balanced and both kit inverters sit in their
* high-gain region. The noise output is the pair's differential drive v(a, ab). The
* latch's own noise is left out, because referred to the trigger it is divided by the
* gain of both inverters.
op
let vlogic_v = v(vddl)
let step_v = vlogic_v / 4000
dc vtrig 0 $&vlogic_v $&step_v
let threshold_v = -1
meas dc threshold_v find v(trig) when v(a)=v(ab) > meas.log
if threshold_v > 0
  echo "threshold_v = $&threshold_v"
else
  echo "error: the trigger phases never cross"
end
set threshold = "$&threshold_v"

* noise from 1 khz to 10 ghz
* The rms output noise is referred to the trigger by the low-frequency gain, so the
* inverters' own poles set the bandwidth and the upper end does not matter. The lower end
* does, because of flicker noise, and noise slower than 1 ms is counted as drift rather
* than jitter.
alter vtrig dc = $threshold
ac lin 1 1k 1k
let gain_v = abs(v(a) - v(ab))
set gain = "$&gain_v"
noise v(a, ab) vtrig dec 10 1k 10g
let output_noise_v = onoise_total
if output_noise_v > 0
  let input_noise_uv = output_noise_v / $gain * 1e6
  echo "input_noise_uv = $&input_noise_uv"
else
  echo "error: no noise result"
end

* slews on the real edges
* One noise figure serves both edges, because both pass through the same operating point.
alter vtrig dc = 0
tran 2p 180n 0 5p
let below_v = $threshold - 0.01
let above_v = $threshold + 0.01
set below = "$&below_v"
set above = "$&above_v"
let slew_rise = -1
let slew_fall = -1
meas tran slew_rise trig v(trig) val=$below rise=1 targ v(trig) val=$above rise=1 >> meas.log
meas tran slew_fall trig v(trig) val=$above fall=1 targ v(trig) val=$below fall=1 >> meas.log
if slew_rise > 0 and slew_fall > 0
  let slew_v_per_ns_rise = 0.02 / slew_rise * 1e-9
  let slew_v_per_ns_fall = 0.02 / slew_fall * 1e-9
  echo "slew_v_per_ns_rise = $&slew_v_per_ns_rise"
  echo "slew_v_per_ns_fall = $&slew_v_per_ns_fall"
else
  echo "error: no trigger edge through the threshold"
end
.endc
.end
