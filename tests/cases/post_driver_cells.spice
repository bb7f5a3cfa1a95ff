.subckt toy_driver out gn gp vhv vdd3 vss
xmn1 x1 gn vss vss sg13_hv_nmos w=1u l=0.6u
xmn2 x2 vdd3 x1 vss sg13_hv_nmos w=1u l=0.6u
xmn3 out g3n x2 vss sg13_hv_nmos w=1u l=0.6u
xmp1 y1 gp vhv vhv sg13_hv_pmos w=1u l=0.5u
xmp2 y2 vdd3 y1 vhv sg13_hv_pmos w=1u l=0.5u
xmp3 out g3p y2 y2 sg13_hv_pmos w=1u l=0.5u
.ends toy_driver
