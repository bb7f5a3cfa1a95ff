.subckt kistack_toy trig out vddl vdd3 vhv vss
xinv trig trigb vddl vss toy_inverter
xmn out trigb vss vss sg13_hv_nmos w=1u l=0.6u
xmp out trigb vhv vhv sg13_hv_pmos w=1u l=0.5u
xc vhv trigb cap_cmim w=5u l=5u
xr out vss vss rhigh w=0.5u l=10u
.ends kistack_toy

.subckt toy_inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends toy_inverter
