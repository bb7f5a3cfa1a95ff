* kistack_driver
.subckt kistack_driver in pcmd ncmd gn gp out vhv vdd3 vss

* nmos stack
xmn1 x1 gn vss vss sg13_hv_nmos w=40u l=0.6u ng=8
xmn2 x2 vdd3 x1 vss sg13_hv_nmos w=100u l=0.6u ng=20
xmn3 out g3n x2 vss sg13_hv_nmos w=120u l=0.6u ng=24

* pmos stack
xmp1 y1 gp vhv vhv sg13_hv_pmos w=60u l=0.5u ng=12
xmp2 y2 vdd3 y1 vhv sg13_hv_pmos w=240u l=0.5u ng=48
xmp3 out g3p y2 y2 sg13_hv_pmos w=240u l=0.5u ng=48

* middle-node holds
xmp4 x1 gn vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u ng=1
xmn4 y1 gp vdd3 vss sg13_hv_nmos w=2u l=0.6u ng=1
xcx1 x1 vss cap_cmim w=18u l=18u
xcy1 y1 vhv cap_cmim w=18u l=18u
xcy12 y1 y2 cap_cmim w=18u l=18u

* g3n bias
xra_n out g3n vss rhigh w=0.5u l=27u b=2
xrb_n g3n vdd3 vss rhigh w=0.5u l=40u b=3
xca_n out g3n cap_cmim w=24.5u l=24.5u
xcb_n g3n vdd3 cap_cmim w=24.5u l=24.5u
xmp6 g3n out vdd3 vhv sg13_hv_pmos w=48u l=0.5u ng=6

* g3p bias
xra_p out g3p vss rhigh w=0.5u l=33.5u b=2
xrb_p g3p vdd3 vss rhigh w=0.5u l=33.5u b=3
xca_p out g3p cap_cmim w=18u l=18u
xcb_p g3p vdd3 cap_cmim w=28u l=28u
xmn6 g3p out vdd3 vss sg13_hv_nmos w=24u l=0.6u ng=4

* break-before-make
xmn_inb inb in vss vss sg13_hv_nmos w=1u l=0.6u
xmp_inb inb in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u

xmn_pa pcmd inb vss vss sg13_hv_nmos w=1u l=0.6u
xmn_pb pcmd gn vss vss sg13_hv_nmos w=1u l=0.6u
xmp_pb pm gn vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u
xmp_pa pcmd inb pm vdd3 sg13_hv_pmos w=4u l=0.5u

xmn_d1 d1 in vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d1 d1 in vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d2 d2 d1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d2 d2 d1 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d3 d3 d2 vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d3 d3 d2 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d4 ind d3 vss vss sg13_hv_nmos w=2u l=0.6u
xmp_d4 ind d3 vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u
xcd1 d1 vss cap_cmim w=9u l=9u
xcd3 d3 vss cap_cmim w=9u l=9u
xcind ind vss cap_cmim w=6u l=6u

xmn_na ncmd in vss vss sg13_hv_nmos w=2u l=0.6u
xmn_nb ncmd ind vss vss sg13_hv_nmos w=2u l=0.6u
xmp_na nm in vdd3 vdd3 sg13_hv_pmos w=8u l=0.5u
xmp_nb ncmd ind nm vdd3 sg13_hv_pmos w=8u l=0.5u

* wire estimates
cw_out out vss 200f
cw_x1 x1 vss 20f
cw_x2 x2 vss 20f
cw_y1 y1 vss 20f
cw_y2 y2 vss 20f
.ends
