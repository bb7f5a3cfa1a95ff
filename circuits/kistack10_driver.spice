* kistack10_driver
.subckt kistack10_driver in pcmd ncmd gn gp out vhv10 vhv vdd3 vss

* nmos stack
xmn1 x1 gn vss vss sg13_hv_nmos w=54u l=0.6u ng=18 $ 4/3 of the 6.6 v mn1
xmn2 x2 vdd3 x1 vss sg13_hv_nmos w=135u l=0.6u ng=27 $ 2.5x mn1, holds x1 up while x2 falls at the edge start
xmn3 x3 g3n x2 vss sg13_hv_nmos w=160u l=0.6u ng=32 $ 3x mn1
xmn4 out g4n x3 x3 sg13_hv_nmos w=160u l=0.6u ng=32 $ as mn3; its body is its own source, so its threshold stays near 0.7 v
* mn4's p-well sits on its source and the isolation well on its drain, so the inner
* junction carries only mn4's vds and the well edge carries out against the substrate
xiso4 x3 out vss isolbox w=45u l=12u

* nmos middle nodes
* The isolation well couples x3 to out more strongly than to anything else. Without xcx3,
* x3 rose with out past g4n and mn3 held the difference, 3.65 v static at tt.
xcx3 x3 vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, x3 lags out on the rise, so mn4 sets it just under g4n
xcx1 x1 vss cap_cmim w=25.8u l=25.8u $ 1 pF against the gn kick through mn1's overlap and the rise of x2 through xcx12
xcx12 x1 x2 cap_cmim w=18.3u l=18.3u $ 0.5 pF, x2 follows x1 down before mn2 conducts at the fall start
xcx23 x2 x3 cap_cmim w=18.3u l=18.3u $ 0.5 pF, x3 follows x2 down before mn3 conducts
xmp_hx1 x1 gn vdd3 vdd3 sg13_hv_pmos w=20u l=0.5u ng=4 $ holds x1 at vdd3 while mn1 is off, against the rise of x2 through xcx12

* pmos stack
* mp2, mp3 and mp4 each sit in their own well on their source
xmp1 y1 gp vhv10 vhv10 sg13_hv_pmos w=105u l=0.5u ng=42 $ 4/3 of the 6.6 v mp1
xmp2 y2 vhv y1 y1 sg13_hv_pmos w=900u l=0.5u ng=180 $ twice mp3; y2 leads y1 down on the fall, and the width with xmn_hy1's size keeps that under 0.1 v
xmp3 y3 g3p y2 y2 sg13_hv_pmos w=450u l=0.5u ng=90 $ 4/3 of the 6.6 v mp3
xmp4 out g4p y3 y3 sg13_hv_pmos w=450u l=0.5u ng=90 $ as mp3

* pmos middle nodes
* xmn_hy1 is held to 24 um. A stronger helper pulls y1 down faster than mp2 can carry y2
* back when a short trigger pulse ends a rise early, and y2 then runs over mp2's well on y1.
xmn_hy1 y1 gp vhv vss sg13_hv_nmos w=24u l=0.6u ng=3 $ holds y1 at vhv while mp1 is off, so mp2 rests at zero vsg; source 6.6 v above the substrate
xcy1a y1 vhv10 cap_cmim w=30u l=30u $ 2.7 pF with b, slows y1's first jump so that mp2 charges y2 behind it
xcy1b y1 vhv10 cap_cmim w=30u l=30u
xcy12 y1 y2 cap_cmim w=30u l=30u $ 1.35 pF, y2 follows y1's first jump

* nmos tap divider
* g3n = vdd3 + 0.5 (out - vdd3) and g4n = vdd3 + 0.85 (out - vdd3) while out is above vdd3,
* from twenty equal rhigh units: three above g4n, seven between the taps, ten below g3n
xrn1 out rn1a vss rhigh w=0.5u l=16.6u $ 49 kohm units, 0.99 Mohm in all
xrn2 rn1a rn1b vss rhigh w=0.5u l=16.6u
xrn3 rn1b g4n vss rhigh w=0.5u l=16.6u
xrn4 g4n rn2a vss rhigh w=0.5u l=16.6u
xrn5 rn2a rn2b vss rhigh w=0.5u l=16.6u
xrn6 rn2b rn2c vss rhigh w=0.5u l=16.6u
xrn7 rn2c rn2d vss rhigh w=0.5u l=16.6u
xrn8 rn2d rn2e vss rhigh w=0.5u l=16.6u
xrn9 rn2e rn2f vss rhigh w=0.5u l=16.6u
xrn10 rn2f g3n vss rhigh w=0.5u l=16.6u
xrn11 g3n rn3a vss rhigh w=0.5u l=16.6u
xrn12 rn3a rn3b vss rhigh w=0.5u l=16.6u
xrn13 rn3b rn3c vss rhigh w=0.5u l=16.6u
xrn14 rn3c rn3d vss rhigh w=0.5u l=16.6u
xrn15 rn3d rn3e vss rhigh w=0.5u l=16.6u
xrn16 rn3e rn3f vss rhigh w=0.5u l=16.6u
xrn17 rn3f rn3g vss rhigh w=0.5u l=16.6u
xrn18 rn3g rn3h vss rhigh w=0.5u l=16.6u
xrn19 rn3h rn3i vss rhigh w=0.5u l=16.6u
xrn20 rn3i vdd3 vss rhigh w=0.5u l=16.6u

* Each middle tap is clamped at both ends of its range, vdd3 while out is low and vhv while
* out is high. The clamps let go about a threshold away from those rails, so the capacitors
* only carry the taps between the two ends and need not match the divider.
xcn1 out g4n cap_cmim w=30u l=30u $ 1.35 pF, mn4's gate adds to it
xcn2a g4n g3n cap_cmim w=25u l=25u $ 1.9 pF with b
xcn2b g4n g3n cap_cmim w=25u l=25u
* xcn3 returns to vhv, not vdd3. In the rail ramp vhv rises twice as fast as vdd3, so g3n
* leads vdd3 and xmp_cn3's source on vdd3 stays under its well on g3n.
xcn3a g3n vhv cap_cmim w=30u l=30u $ 4 pF with b and c, so g3n reaches vdd3 on the fall only once g4p is low enough for xmp_cn3, also after a short pulse
xcn3b g3n vhv cap_cmim w=30u l=30u
xcn3c g3n vhv cap_cmim w=30u l=30u

* nmos tap clamps
xmp_cn4 g4n out g3n g4n sg13_hv_pmos w=192u l=0.5u ng=24 $ g4n onto g3n while out is low; wide, g4n dips least under vdd3 at the end of the fall
xmp_cn3 g3n g4p vdd3 g3n sg13_hv_pmos w=192u l=0.5u ng=24 $ g3n onto vdd3 while out is low, with g4p near 0.1 vhv
xmn_cn3 g3n g4n g3p vss sg13_hv_nmos w=96u l=0.6u ng=12 $ g3n onto g3p, so onto vhv, while out is high; no gate on g4n faces vhv

* pmos tap divider
* g3p = vhv - 0.5 (vhv - out) and g4p = vhv - 0.9 (vhv - out) while out is below vhv,
* from ten equal rhigh units: one below g4p, four between the taps, five above g3p
xrp1 out g4p vss rhigh w=0.5u l=33.2u $ 98 kohm units, 0.99 Mohm in all
xrp2 g4p rp2a vss rhigh w=0.5u l=33.2u
xrp3 rp2a rp2b vss rhigh w=0.5u l=33.2u
xrp4 rp2b rp2c vss rhigh w=0.5u l=33.2u
xrp5 rp2c g3p vss rhigh w=0.5u l=33.2u
xrp6 g3p rp3a vss rhigh w=0.5u l=33.2u
xrp7 rp3a rp3b vss rhigh w=0.5u l=33.2u
xrp8 rp3b rp3c vss rhigh w=0.5u l=33.2u
xrp9 rp3c rp3d vss rhigh w=0.5u l=33.2u
xrp10 rp3d vhv vss rhigh w=0.5u l=33.2u

* mp3's gate couples g3p to its channel about as strongly as 3.5 pF to out would
xcp1 out g4p cap_cmim w=25.8u l=25.8u $ 1 pF, mp4's gate adds about 1.2 pF; more lifts g4p past vhv before xmn_cp4 holds it
xcp2a g4p g3p cap_cmim w=30u l=30u $ 2.7 pF with b, ties g4p's rise to g3p's
xcp2b g4p g3p cap_cmim w=30u l=30u
xcp3a g3p vhv cap_cmim w=30u l=30u $ 4 pF with b and c, against mp3's gate
xcp3b g3p vhv cap_cmim w=30u l=30u
xcp3c g3p vhv cap_cmim w=30u l=30u

* pmos tap clamps
xmn_cp4 g4p out g3p vss sg13_hv_nmos w=96u l=0.6u ng=12 $ g4p onto g3p while out is high, against xcp1 at the top of the rise
xmn_cp3 g3p y2 vhv vss sg13_hv_nmos w=48u l=0.6u ng=6 $ g3p onto vhv while out is high; y2 sits a pmos threshold over g3p while out is low, and through the rise this caps mp3's vsg
xmp_cp3 g3p g4p vdd3 g3p sg13_hv_pmos w=24u l=0.5u ng=4 $ g3p onto vdd3 while out is low
xmn_dp4 g4p g4p out vss sg13_hv_nmos w=32u l=0.6u ng=4 $ keeps g4p within a threshold of out at the end of the fall; 32 um also brings g3p down behind out after a short pulse, for xmn_cp4

* input inverter
xmn_inb inb in vss vss sg13_hv_nmos w=1u l=0.6u
xmp_inb inb in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xcinb inb vss cap_cmim w=5.16u l=5.16u $ 40 fF against the in edge through the inverter's overlap

* mn1-off detector
* xmp_sb conducts only once gn is a threshold below sm, and xmp_sf holds sm low until
* mn1_off has tripped, so mn1_off rises with gn under mn1's own threshold
xmp_sa sm gn vdd3 vdd3 sg13_hv_pmos w=2u l=1u $ weak against xmp_sf, sets the trip; 4x the 6.6 v detector's for a faster climb of mn1_off
xmp_sb mn1_off gn sm vdd3 sg13_hv_pmos w=3u l=0.5u
xmp_sf sm mn1_off vss vdd3 sg13_hv_pmos w=32u l=0.5u ng=8 $ 32 times the w/l of xmp_sa
xcsm sm vss cap_cmim w=3.65u l=3.65u $ 20 fF, sm floats while gn rises
xmn_sa mn1_off gn vss vss sg13_hv_nmos w=1u l=0.6u
xmp_sk mn1_off mn1_on vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u $ keeper, finishes the trip and holds mn1_off against the gn edge
xmp_sr sm mn1_on vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u

xmn_on mn1_on mn1_off vss vss sg13_hv_nmos w=4u l=0.6u $ trips early on mn1_off
xmp_on mn1_on mn1_off vdd3 vdd3 sg13_hv_pmos w=0.5u l=1u $ weak, so mn1_on falls early on mn1_off
xcon mn1_on vss cap_cmim w=5.77u l=5.77u $ 50 fF against the overlap of xmp_pb

* pcmd = not (inb or mn1_on)
xmn_pa pcmd inb vss vss sg13_hv_nmos w=2u l=0.6u
xmn_pb pcmd mn1_on vss vss sg13_hv_nmos w=1u l=0.6u
xmp_pa pm inb vdd3 vdd3 sg13_hv_pmos w=5u l=0.5u $ pcmd's rise counts in the rising dead time
xmp_pb pcmd mn1_on pm vdd3 sg13_hv_pmos w=5u l=0.5u
xcpcmd pcmd vss cap_cmim w=3.65u l=3.65u $ 20 fF
xcpm pm vss cap_cmim w=4.5u l=4.5u $ 30 fF, takes the channel charge of xmp_pa as inb rises

* tbbm delay line
xmn_d1 d1 in vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d1 d1 in vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d2 d2 d1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d2 d2 d1 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d3 d3 d2 vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d3 d3 d2 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d4 ind d3 vss vss sg13_hv_nmos w=2u l=0.6u $ stiff, so the ncmd fall does not drag ind below vss
xmp_d4 ind d3 vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u
xcd1 d1 vss cap_cmim w=12.1u l=12.1u $ 220 fF, sets tbbm with xcd3
xcd3 d3 vss cap_cmim w=12.1u l=12.1u
xcind ind vss cap_cmim w=8.2u l=8.2u $ 100 fF against the channel of xmp_nb as ncmd falls

* ncmd = not (in or ind), so its rise waits tbbm for ind
xmn_na ncmd in vss vss sg13_hv_nmos w=1u l=0.6u
xmn_nb ncmd ind vss vss sg13_hv_nmos w=1u l=0.6u
xmp_na nm in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmp_nb ncmd ind nm vdd3 sg13_hv_pmos w=2u l=0.5u
xcncmd ncmd vss cap_cmim w=3.65u l=3.65u $ 20 fF
xcnm nm vss cap_cmim w=7.75u l=7.75u $ 90 fF, takes the channel charge of xmp_na as in rises
.ends
