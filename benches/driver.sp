kistack driver bench: stacks, bias and break-before-make into the CMUT model
* rails rise over 100 ns, so the operating point is the unpowered one
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})

* in3 as the static shifter gives it, 384 ns high, OUT held high long enough for R2
vin in_src 0 pulse(0 {vdd} 300n 1n 1n 383n 800n)
xmn_s1 in_b in_src 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_s1 in_b in_src vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmn_s2 in3 in_b 0 0 sg13_hv_nmos w=2u l=0.6u
xmp_s2 in3 in_b vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u

xdut in3 pcmd ncmd gn gp out vhv vdd3 0 kistack_driver
xfls pcmd gp vhv vdd3 0 kistack_fls
xchain ncmd gn vdd3 0 kistack_nchain
cw_gn gn 0 50f
cw_gp gp 0 50f

ccmut out 0 15p
rcmut out 0 80k

* mn1's threshold at this corner, gn at 100 na w/l with vdd3 across it, from a copy of mn1
vvt_gate vt_gate 0 pwl(0 0 200n 0 1200n 1.2)
vvt_drain vt_drain 0 {vdd}
xmn_vt vt_drain vt_gate 0 0 sg13_hv_nmos w=40u l=0.6u ng=16
.meas tran mn1_vth_v find v(vt_gate) when i(vvt_drain)=-6.667e-6

* gn at which the pcmd gate releases, second rising edge
.meas tran gn_trip_v find v(gn) when v(xdut.mn1_off)='vdd/2' rise=2

.control
tran 0.1n 1200n 200n 0.5n
write driver.raw
.endc
.end
