kistack fls mismatch bench: one pulse through the floating shifter, delays only
* rails rise over 100 ns, so the operating point is the unpowered one
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})

* in3 as the static shifter gives it, one 384 ns pulse
vin in_src 0 pwl(0 0 300n 0 301n {vdd} 684n {vdd} 685n 0)
xmn_s1 in_b in_src 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_s1 in_b in_src vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmn_s2 in3 in_b 0 0 sg13_hv_nmos w=2u l=0.6u
xmp_s2 in3 in_b vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u

* the driver's pcmd gate feeds the shifter, whose gp drives mp1 into the cmut
xdrv in3 pcmd ncmd gn gp out vhv vdd3 0 kistack_driver
xchain ncmd gn vdd3 0 kistack_nchain
xdut pcmd gp vhv vdd3 0 kistack_fls
ccmut out 0 15p
rcmut out 0 80k

* wire estimates of the pulser
cw_pcmd pcmd 0 20f
cw_gn gn 0 50f
cw_gp gp 0 50f

.control
set num_threads=1
save pcmd gp vhv vdd3
tran 0.1n 800n 0 0.5n

let vdd_v = -1
let vhv_v = -1
meas tran vdd_v find v(vdd3) at=250n
meas tran vhv_v find v(vhv) at=250n
let in_mid = vdd_v/2
let gp_mid = (vdd_v + vhv_v)/2

* pcmd to gp, 50 % to 50 %
let fall = -1
let rise = -1
meas tran fall trig v(pcmd) val=$&in_mid td=200n rise=1 targ v(gp) val=$&gp_mid td=200n fall=1
meas tran rise trig v(pcmd) val=$&in_mid td=200n fall=1 targ v(gp) val=$&gp_mid td=200n rise=1
if fall > 0 & rise > 0
  let delay_fall_ns = fall*1e9
  let delay_rise_ns = rise*1e9
  let delay_skew_ns = (rise - fall)*1e9
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_skew_ns = $&delay_skew_ns"
else
  echo "error: delay measures failed"
end
.endc

.end
