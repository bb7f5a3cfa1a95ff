* kistack10_pulser
.subckt kistack10_pulser trig out vddl vdd3 vhv vhv10 vss

* trigger phases on the logic rail
xinv1 ab trig vddl vss sg13g2_inv_1
xinv2 a ab vddl vss sg13g2_inv_1

xsls a ab in3 vddl vdd3 vss kistack_sls
xdrv in3 pcmd ncmd gn gp out vhv10 vhv vdd3 vss kistack10_driver
xfls pcmd gp vhv10 vhv vdd3 vss kistack10_fls
xchain ncmd gn vdd3 vss kistack10_nchain

* mim loads on the trigger phases, as in the 6.6 v pulser
xca a vss cap_cmim w=5.8u l=5.8u $ 50 fF, twice the sls input gate
xcab ab vss cap_cmim w=5.8u l=5.8u $ 50 fF, as xca

* wire estimates
cw_in3 in3 vss 20f
cw_pcmd pcmd vss 20f
cw_ncmd ncmd vss 20f
cw_gn gn vss 60f
cw_gp gp vss 60f
.ends
