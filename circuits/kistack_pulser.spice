* kistack_pulser
.subckt kistack_pulser trig out vddl vdd3 vhv vss

* trigger phases on the logic rail
xinv1 ab trig vddl vss sg13g2_inv_1
xinv2 a ab vddl vss sg13g2_inv_1

xsls a ab in3 vddl vdd3 vss kistack_sls
xdrv in3 pcmd ncmd gn gp out vhv vdd3 vss kistack_driver
xfls pcmd gp vhv vdd3 vss kistack_fls
xchain ncmd gn vdd3 vss kistack_nchain

* wire estimates
cw_in3 in3 vss 20f
cw_pcmd pcmd vss 20f
cw_ncmd ncmd vss 20f
cw_gn gn vss 50f
cw_gp gp vss 50f
.ends
