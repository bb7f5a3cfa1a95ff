kistack10 fls slew: pcmd's rising edge into the floating shifter, with the real driver, chain and cmut
* rails rise from zero, so the operating point is the unpowered one
vhv10 vhv10 0 pwl(0 0 100n {vhv10})
vhv vhv 0 pwl(0 0 100n {vhv})
vdd3 vdd3 0 pwl(0 0 100n {vdd})

* in3 as the static shifter gives it, one 100 ns pulse after the rails
vin in_src 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0)
xmn_s1 in_b in_src 0 0 sg13_hv_nmos w=1u l=0.6u
xmp_s1 in_b in_src vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmn_s2 in3 in_b 0 0 sg13_hv_nmos w=2u l=0.6u
xmp_s2 in3 in_b vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u

xdrv in3 pcmd ncmd gn gp out vhv10 vhv vdd3 0 kistack10_driver
xchain ncmd gn vdd3 0 kistack10_nchain
xdut pcmd gp vhv10 vhv vdd3 0 kistack10_fls
ccmut out 0 15p
rcmut out 0 80k
cw_pcmd pcmd 0 20f
cw_ncmd ncmd 0 20f
cw_gn gn 0 50f
cw_gp gp 0 50f

* the model bench reads pcmd's slew at the threshold that fls10_noise.sp prints
.control
set num_threads=1
save pcmd gp vhv vhv10
tran 5p 320n 0 10p
write fls_slew.raw
.endc
.end
