* kistack_pulser
.subckt kistack_pulser trig out vddl vdd3 vhv vss

* trigger phases on the logic rail
xinv1 ab trig vddl vss sg13g2_inv_1
xinv2 a ab vddl vss sg13g2_inv_1

xsls a ab in3 vddl vdd3 vss kistack_sls
xdrv in3 pcmd ncmd gn gp out vhv vdd3 vss kistack_driver
xfls pcmd gp vhv vdd3 vss kistack_fls
xchain ncmd gn vdd3 vss kistack_nchain

* mim loads on the trigger phases
* each inverter's output is kicked past vddl by its own input edge through its gate-drain overlap,
* and vddl is the lv limit at the fast corners, so the kick must be divided down
xca a vss cap_cmim w=5.8u l=5.8u $ 50 fF, twice the sls input gate
xcab ab vss cap_cmim w=5.8u l=5.8u $ 50 fF, as xca

* wire estimates
cw_in3 in3 vss 20f
cw_pcmd pcmd vss 20f
cw_ncmd ncmd vss 20f
cw_gn gn vss 50f
cw_gp gp vss 50f
.ends
