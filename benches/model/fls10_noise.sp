kistack10 fls noise: floating shifter on the pcmd gate at its input's switching point

* The shifter on a copy of the 10 V pcmd gate's pull-up gives the operating point and the
* noise. The slew of pcmd on its real edge comes from fls10_slew.sp, because with both
* copies in one deck, as in the 6.6 V deck, the operating point failed wherever the held
* shifter was far from its threshold.

vhv10 vhv10 0 {vhv10}
vhv vhv 0 {vhv}
vdd3 vdd3 0 {vdd}

* The 10 V pcmd gate as it drives pcmd's rise: inb and mn1_on low, the series pull-up on
* and the pull-downs off, with the gate's own loads.
xmn_pa pcmd 0 0 0 sg13_hv_nmos w=2u l=0.6u
xmn_pb pcmd 0 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_pa pm 0 vdd3 vdd3 sg13_hv_pmos w=5u l=0.5u
xmp_pb pcmd 0 pm vdd3 sg13_hv_pmos w=5u l=0.5u
xcpcmd pcmd 0 cap_cmim w=3.65u l=3.65u
xcpm pm 0 cap_cmim w=4.5u l=4.5u
cw_pcmd pcmd 0 20f
xdut pcmd gp vhv10 vhv vdd3 0 kistack10_fls
cw_gp gp 0 50f

* hold current, which the capacitance of pcmd takes during the edge
ihold 0 pcmd dc 0 ac 1

.control
set num_threads=1
* klu aborts .noise
option sparse

* switching point
* pcmd equal to inb, the trip point of the shifter's input inverter. The hold current is
* found by bisection over single operating points, because a dc sweep stops where the
* latch flips.
set low = -5m
set high = 0
repeat 24
  let middle_a = ($low + $high) / 2
  set middle = "$&middle_a"
  alter ihold dc = $middle
  op
  if v(pcmd) < v(xdut.inb)
    set low = $middle
  else
    set high = $middle
  end
end
alter ihold dc = $high
op
let threshold_v = v(pcmd)
let offset_v = abs(v(pcmd) - v(xdut.inb))
if offset_v < 0.02
  echo "threshold_v = $&threshold_v"
else
  echo "error: pcmd does not reach the threshold"
end

* noise from 1 khz to 10 ghz, referred to pcmd by the low-frequency gain
ac lin 1 1k 1k
let gain_rise = abs((v(pcmd) - v(xdut.inb)) / v(pcmd))
set gain = "$&gain_rise"
noise v(pcmd, xdut.inb) ihold dec 10 1k 10g
let output_noise_v = onoise_total
if output_noise_v > 0
  let input_noise_uv_rise = output_noise_v / $gain * 1e6
  echo "input_noise_uv_rise = $&input_noise_uv_rise"
else
  echo "error: no noise result"
end
.endc
.end
