kistack10 driver bench: four-high stacks, tap bias and break-before-make into the CMUT model
* rails rise over 100 ns, so the operating point is the unpowered one
vhv10 vhv10 0 pwl(0 0 100n {vhv10})
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})

* zero-volt probes on the rails of the driver, the chain and the fls
vm_drv10 vhv10 drv_hv10 0
vm_drvhv vhv drv_hv 0
vm_drv3 vdd3 drv_3 0
vm_chain vdd3 chain_3 0
vm_gp10 vhv10 gp_hv10 0
vm_gphv vhv gp_hv 0
vm_gp3 vdd3 gp_3 0

* in3 as the static shifter gives it, 384 ns high at 1.25 MHz
vin in_src 0 pulse(0 {vdd} 300n 1n 1n 383n 800n)
xmn_s1 in_b in_src 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_s1 in_b in_src vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmn_s2 in3 in_b 0 0 sg13_hv_nmos w=2u l=0.6u
xmp_s2 in3 in_b vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u

xdut in3 pcmd ncmd gn gp out drv_hv10 drv_hv drv_3 0 kistack10_driver
xchain ncmd gn chain_3 0 kistack10_nchain
xfls pcmd gp gp_hv10 gp_hv gp_3 0 kistack10_fls

* wire estimates
cw_pcmd pcmd 0 20f
cw_ncmd ncmd 0 20f
cw_gn gn 0 50f
cw_gp gp 0 50f

ccmut out 0 15p
rcmut out 0 80k

* rhigh units of the two tap dividers at this corner, biased about as in the dividers,
* for the dividers' power
vr_ref1 r_ref1 0 0.5
xr_ref1 r_ref1 0 0 rhigh w=0.5u l=16.6u
vr_ref2 r_ref2 0 1
xr_ref2 r_ref2 0 0 rhigh w=0.5u l=33.2u

* mn1's threshold at this corner, gn at 100 na w/l with vdd3 across it, from a copy of mn1
vvt_gate vt_gate 0 pwl(0 0 200n 0 1200n 1.2)
vvt_drain vt_drain 0 {vdd}
xmn_vt vt_drain vt_gate 0 0 sg13_hv_nmos w=54u l=0.6u ng=18

.control
tran 0.1n 1200n 200n 0.5n
write driver.raw

* rails and levels
let vdd_v = -1
let hv_v = -1
let hv10_v = -1
meas tran vdd_v find v(vdd3) at=250n
meas tran hv_v find v(vhv) at=250n
meas tran hv10_v find v(vhv10) at=250n
let half = vdd_v/2
let gp_half = (hv_v + hv10_v)/2
let out_half = hv10_v/2

* mn1's threshold and the detector's answer to it, first rising edge
let vth = -1
meas tran vth find v(vt_gate) when i(vvt_drain)=-9e-6
let vth_at = -1
let trip_at = -1
let pcmd_at = -1
meas tran vth_at when v(gn)=$&vth fall=1 td=290n
meas tran trip_at when v(xdut.mn1_off)=$&half rise=1 td=290n
meas tran pcmd_at when v(pcmd)=$&half rise=1 td=290n
if vth > 0 and vth_at > 0 and trip_at > 0 and pcmd_at > 0
  let gn_trip = -1
  meas tran gn_trip find v(gn) at=$&trip_at
  let detector_ns = (pcmd_at - vth_at) * 1e9
  echo "mn1_vth_v = $&vth"
  echo "gn_trip_v = $&gn_trip"
  echo "detector_ns = $&detector_ns"
else
  echo "error: no detector trip on the first rising edge"
end

* chain, gp path and stacks, 50 % to 50 %
let in_rise = -1
let in_fall = -1
let ncmd_fall = -1
let ncmd_rise = -1
let gn_fall = -1
let gn_rise = -1
let pcmd_fall = -1
let gp_fall = -1
let gp_rise = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise when v(in3)=$&half rise=1 td=290n
meas tran in_fall when v(in3)=$&half fall=1 td=290n
meas tran ncmd_fall when v(ncmd)=$&half fall=1 td=290n
meas tran ncmd_rise when v(ncmd)=$&half rise=1 td=600n
meas tran gn_fall when v(gn)=$&half fall=1 td=290n
meas tran gn_rise when v(gn)=$&half rise=1 td=600n
meas tran pcmd_fall when v(pcmd)=$&half fall=1 td=600n
meas tran gp_fall when v(gp)=$&gp_half fall=1 td=290n
meas tran gp_rise when v(gp)=$&gp_half rise=1 td=600n
meas tran out_rise when v(out)=$&out_half rise=1 td=290n
meas tran out_fall when v(out)=$&out_half fall=1 td=600n
if in_rise > 0 and ncmd_fall > 0 and gn_fall > 0 and pcmd_at > 0 and gp_fall > 0 and out_rise > 0
  let chain_fall_ns = (gn_fall - ncmd_fall) * 1e9
  let pcmd_rise_ns = (pcmd_at - in_rise) * 1e9
  let fls_fall_ns = (gp_fall - pcmd_at) * 1e9
  let gp_out_ns = (out_rise - gp_fall) * 1e9
  echo "chain_fall_ns = $&chain_fall_ns"
  echo "in3_pcmd_rise_ns = $&pcmd_rise_ns"
  echo "pcmd_gp_fall_ns = $&fls_fall_ns"
  echo "gp_out_ns = $&gp_out_ns"
else
  echo "error: the rising path is incomplete"
end
if in_fall > 0 and ncmd_rise > 0 and gn_rise > 0 and pcmd_fall > 0 and gp_rise > 0 and out_fall > 0
  let chain_rise_ns = (gn_rise - ncmd_rise) * 1e9
  let tbbm_ns = (ncmd_rise - in_fall) * 1e9
  let pcmd_fall_ns = (pcmd_fall - in_fall) * 1e9
  let fls_rise_ns = (gp_rise - pcmd_fall) * 1e9
  let gn_out_ns = (out_fall - gn_rise) * 1e9
  echo "chain_rise_ns = $&chain_rise_ns"
  echo "in3_ncmd_rise_ns = $&tbbm_ns"
  echo "in3_pcmd_fall_ns = $&pcmd_fall_ns"
  echo "pcmd_gp_rise_ns = $&fls_rise_ns"
  echo "gn_out_ns = $&gn_out_ns"
else
  echo "error: the falling path is incomplete"
end

* power over one whole period from just before the first rising edge
let i_drv10 = 1
let i_drvhv = 1
let i_drv3 = 1
let i_chain = 1
let i_gp10 = 1
let i_gphv = 1
let i_gp3 = 1
let out_sq = 1
let out_low = -1
let out_high = -1
let out2 = v(out) * v(out)
meas tran i_drv10 avg i(vm_drv10) from=290n to=1090n
meas tran i_drvhv avg i(vm_drvhv) from=290n to=1090n
meas tran i_drv3 avg i(vm_drv3) from=290n to=1090n
meas tran i_chain avg i(vm_chain) from=290n to=1090n
meas tran i_gp10 avg i(vm_gp10) from=290n to=1090n
meas tran i_gphv avg i(vm_gphv) from=290n to=1090n
meas tran i_gp3 avg i(vm_gp3) from=290n to=1090n
meas tran out_sq avg out2 from=290n to=1090n
meas tran out_low find v(out) at=295n
meas tran out_high find v(out) at=680n
if i_drv10 < 1 and i_drvhv < 1 and i_drv3 < 1 and i_chain < 1 and i_gp10 < 1 and i_gphv < 1 and i_gp3 < 1 and out_sq < 1000
  let drv10_mw = hv10_v * i_drv10 * 1e3
  let drvhv_mw = hv_v * i_drvhv * 1e3
  let drv3_mw = vdd_v * i_drv3 * 1e3
  let driver_mw = drv10_mw + drvhv_mw + drv3_mw
  let gn_drive_mw = vdd_v * i_chain * 1e3
  let gp_drive_mw = (hv10_v * i_gp10 + hv_v * i_gphv + vdd_v * i_gp3) * 1e3
  let cmut_r_mw = out_sq / 80e3 * 1e3
  let cmut_cv2f_mw = 15e-12 * (out_high - out_low) * (out_high - out_low) * 1.25e6 * 1e3
  let driver_own_mw = driver_mw - cmut_r_mw - cmut_cv2f_mw
  echo "driver_vhv10_mw = $&drv10_mw"
  echo "driver_vhv_mw = $&drvhv_mw"
  echo "driver_vdd3_mw = $&drv3_mw"
  echo "driver_mw = $&driver_mw"
  echo "cmut_cv2f_mw = $&cmut_cv2f_mw"
  echo "cmut_r_mw = $&cmut_r_mw"
  echo "driver_own_mw = $&driver_own_mw"
  echo "gn_drive_mw = $&gn_drive_mw"
  echo "gp_drive_mw = $&gp_drive_mw"
else
  echo "error: a rail current was not measured"
end
.endc
.end
