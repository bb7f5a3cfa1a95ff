* kistack_driver
.subckt kistack_driver in pcmd ncmd gn gp out vhv vdd3 vss

* nmos stack
xmn1 x1 gn vss vss sg13_hv_nmos w=40u l=0.6u ng=8 $ sets the edge current, about 7 ns fall into 15 pF at tt
xmn2 x2 vdd3 x1 vss sg13_hv_nmos w=100u l=0.6u ng=20 $ 2.5x mn1, small vgs at the edge start keeps mn3 under 3.5 v
xmn3 out g3n x2 vss sg13_hv_nmos w=120u l=0.6u ng=24 $ 3x mn1, its source sits 3 v above the substrate, so its threshold is near 1.3 v

* pmos stack
* mp1 and mp2 share the vhv well; mp3 has its own well on y2
xmp1 y1 gp vhv vhv sg13_hv_pmos w=60u l=0.5u ng=12 $ sets the edge current, held below the mp2 edge-start limit
xmp2 y2 vdd3 y1 vhv sg13_hv_pmos w=240u l=0.5u ng=48 $ 4x mp1, passes mp1's current at a small vsg so y1 stays low
xmp3 out g3p y2 y2 sg13_hv_pmos w=240u l=0.5u ng=48 $ 4x mp1, as mp2

* middle-node holds
xmp4 x1 gn vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u ng=1 $ holds x1 at vdd3 while mn1 is off
xmn4 y1 gp vdd3 vss sg13_hv_nmos w=2u l=0.6u ng=1 $ holds y1 against leakage and xcy12; wider pulls current back from out in the dead time
xcx1 x1 vss cap_cmim w=18u l=18u $ 0.5 pF, absorbs the gn kick through mn1's overlap before mn1 conducts
xcy1 y1 vhv cap_cmim w=18u l=18u $ 0.5 pF, the same for gp through mp1
xcy12 y1 y2 cap_cmim w=18u l=18u $ 0.5 pF, y2 follows the first jump of y1 on the rising edge

* g3n bias
* g3n = vdd3 + 0.6 (out - vdd3) while out is above vdd3, else held at vdd3 by mp6
xra_n out g3n vss rhigh w=0.5u l=27u b=2 $ about 80 kohm, upper arm
xrb_n g3n vdd3 vss rhigh w=0.5u l=40u b=3 $ about 120 kohm, lower arm, 200 kohm in all
xca_n out g3n cap_cmim w=24.5u l=24.5u $ 0.9 pF; with mn3's own gate capacitance the arm ratio stays near 0.6 through an edge
xcb_n g3n vdd3 cap_cmim w=24.5u l=24.5u $ 0.9 pF
xmp6 g3n out vdd3 vhv sg13_hv_pmos w=48u l=0.5u ng=6 $ clamp gated by out; well at vhv, the only node above both terminals; holds against xca_n

* g3p bias
* g3p = vdd3 - 0.5 (vdd3 - out) while out is below vdd3, else held at vdd3 by mn6
xra_p out g3p vss rhigh w=0.5u l=33.5u b=2 $ about 100 kohm
xrb_p g3p vdd3 vss rhigh w=0.5u l=33.5u b=3 $ about 100 kohm, so y2 rests near vdd3 / 2
xca_p out g3p cap_cmim w=18u l=18u $ 0.5 pF, small because mp3's gate capacitance already couples g3p to out
xcb_p g3p vdd3 cap_cmim w=28u l=28u $ 1.2 pF
xmn6 g3p out vdd3 vss sg13_hv_nmos w=24u l=0.6u ng=4 $ clamp gated by out, holds against xca_p on the rising edge

* input inverter
xmn_inb inb in vss vss sg13_hv_nmos w=1u l=0.6u $ minimum load on in3
xmp_inb inb in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u

* pcmd = in and not gn
* gn's pmos sits on the vdd3 side, so gn's weak driver sees no output swing through it
xmn_pa pcmd inb vss vss sg13_hv_nmos w=1u l=0.6u $ drives the fls input pair only
xmn_pb pcmd gn vss vss sg13_hv_nmos w=1u l=0.6u
xmp_pb pm gn vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u $ 2x for the series pair
xmp_pa pcmd inb pm vdd3 sg13_hv_pmos w=4u l=0.5u

* tbbm delay line
* the same hv devices and mim loads as the floating path, 2 to 3 ns at tt
xmn_d1 d1 in vss vss sg13_hv_nmos w=0.5u l=0.6u $ minimum, delay set by xcd1
xmp_d1 d1 in vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d2 d2 d1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d2 d2 d1 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d3 d3 d2 vss vss sg13_hv_nmos w=0.5u l=0.6u $ minimum, delay set by xcd3
xmp_d3 d3 d2 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d4 ind d3 vss vss sg13_hv_nmos w=2u l=0.6u $ stiff, so the ncmd fall does not drag ind below vss
xmp_d4 ind d3 vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u
xcd1 d1 vss cap_cmim w=9u l=9u $ 122 fF
xcd3 d3 vss cap_cmim w=9u l=9u $ 122 fF
xcind ind vss cap_cmim w=6u l=6u $ 54 fF against the overlap of the nor's ind devices

* ncmd = not (in or ind), so its rise waits tbbm for ind
xmn_na ncmd in vss vss sg13_hv_nmos w=2u l=0.6u $ drives the chain's first stage
xmn_nb ncmd ind vss vss sg13_hv_nmos w=2u l=0.6u
xmp_na nm in vdd3 vdd3 sg13_hv_pmos w=8u l=0.5u $ 2x for the series pair
xmp_nb ncmd ind nm vdd3 sg13_hv_pmos w=8u l=0.5u

* wire estimates
cw_out out vss 200f
cw_x1 x1 vss 20f
cw_x2 x2 vss 20f
cw_y1 y1 vss 20f
cw_y2 y2 vss 20f
.ends
