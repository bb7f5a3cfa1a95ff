* kistack_driver
.subckt kistack_driver in pcmd ncmd gn gp out vhv vdd3 vss

* nmos stack
xmn1 x1 gn vss vss sg13_hv_nmos w=40u l=0.6u ng=16 $ sets the edge current, about 7 ns fall into 15 pF at tt; 16 fingers spread it over eight source stripes
xmn2 x2 vdd3 x1 vss sg13_hv_nmos w=100u l=0.6u ng=20 $ 2.5x mn1, small vgs at the edge start keeps mn3 under 3.5 v
xmn3 out g3n x2 vss sg13_hv_nmos w=120u l=0.6u ng=24 $ 3x mn1, its source sits 3 v above the substrate, so its threshold is near 1.3 v

* pmos stack
* mp1 and mp2 share the vhv well; mp3 has its own well on y2
xmp1 y1 gp vhv vhv sg13_hv_pmos w=80u l=0.5u ng=32 $ sets the edge current, 13 ns rise at ss_hot; mp2's edge start stays under 3.5 v
xmp2 y2 vdd3 y1 vhv sg13_hv_pmos w=340u l=0.5u ng=68 $ 4x mp1, its vsg at ss_hot (y1 near 5.2 v) limits the rise
xmp3 out g3p y2 y2 sg13_hv_pmos w=340u l=0.5u ng=68 $ as mp2

* middle-node holds
xmp4 x1 gn vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u ng=1 $ holds x1 at vdd3 while mn1 is off
xmn4 y1 gp vdd3 vss sg13_hv_nmos w=6u l=0.6u ng=1 $ holds y1 against leakage and the fall of y2 through xcy12; at 4 um y1 dipped 138 mv under vdd3 at ff_hot, and near 10 um it pulls current back from out in the dead time
xcx1 x1 vss cap_cmim w=18u l=18u $ 0.5 pF, absorbs the gn kick through mn1's overlap before mn1 conducts
xcy1 y1 vhv cap_cmim w=18u l=18u $ 0.5 pF, the same for gp through mp1
xcy12 y1 y2 cap_cmim w=14.1u l=14.1u $ 0.3 pf, y2 follows the first jump of y1 on the rising edge; more couples the falling y2 into y1 and overstresses mp1

* g3n bias
* g3n = vdd3 + 0.6 (out - vdd3) while out is above vdd3, else held at vdd3 by mp6
* each arm is a chain of equal rhigh units of 27 squares, drawn side by side
xra_n1 out ra_n1 vss rhigh w=0.5u l=13.5u $ upper arm, two units
xra_n2 ra_n1 g3n vss rhigh w=0.5u l=13.5u
xrb_n1 g3n rb_n1 vss rhigh w=0.5u l=13.5u $ lower arm, three units, so k = 0.6
xrb_n2 rb_n1 rb_n2 vss rhigh w=0.5u l=13.5u
xrb_n3 rb_n2 vdd3 vss rhigh w=0.5u l=13.5u
xca_n out g3n cap_cmim w=24.5u l=24.5u $ 0.9 pF; with mn3's own gate capacitance the arm ratio stays near 0.6 through an edge
xcb_n g3n vdd3 cap_cmim w=24.5u l=24.5u $ 0.9 pF
xmp6 g3n out vdd3 vhv sg13_hv_pmos w=48u l=0.5u ng=6 $ clamp gated by out; well at vhv, the only node above both terminals; holds against xca_n

* g3p bias
* g3p = vdd3 - 0.6 (vdd3 - out) while out is below vdd3, else held at vdd3 by mn6
xra_p1 out ra_p1 vss rhigh w=0.5u l=13.5u $ two units, as on g3n
xra_p2 ra_p1 g3p vss rhigh w=0.5u l=13.5u
xrb_p1 g3p rb_p1 vss rhigh w=0.5u l=13.5u $ three units; g3p rests at 0.4 vdd3, which takes the edge start of mp3 down
xrb_p2 rb_p1 rb_p2 vss rhigh w=0.5u l=13.5u
xrb_p3 rb_p2 vdd3 vss rhigh w=0.5u l=13.5u
xca_p out g3p cap_cmim w=18u l=18u $ 0.5 pF, small because mp3's gate capacitance already couples g3p to out
xcb_p g3p vdd3 cap_cmim w=28u l=28u $ 1.2 pF
xmn6 g3p out vdd3 vss sg13_hv_nmos w=24u l=0.6u ng=4 $ clamp gated by out, holds against xca_p on the rising edge

* input inverter
xmn_inb inb in vss vss sg13_hv_nmos w=1u l=0.6u $ small load on in3
xmp_inb inb in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xcinb inb vss cap_cmim w=5.16u l=5.16u $ 40 ff against the in edge through the inverter's overlap and wiring

* mn1-off detector
* A schmitt input on gn. xmp_sb only conducts once gn is a threshold below sm, and xmp_sf
* holds sm low until mn1_off has tripped, so mn1_off rises at a gn of 0.23 to 0.33 v, under
* mn1's own threshold at every corner. pcmd is then an interlock on mn1, not a race with
* the fls. At the trip xcsm empties into mn1_off through xmp_sb, and the keeper finishes.
xmp_sa sm gn vdd3 vdd3 sg13_hv_pmos w=0.5u l=1u $ weak against xmp_sf, sets the trip; small channel, so gn couples little into sm
xmp_sb mn1_off gn sm vdd3 sg13_hv_pmos w=3u l=0.5u $ wide, so xcsm empties into mn1_off quickly at the trip
xmp_sf sm mn1_off vss vdd3 sg13_hv_pmos w=8u l=0.5u ng=2 $ 32 times the w/l of xmp_sa, which sets the trip
xcsm sm vss cap_cmim w=3.65u l=3.65u $ 20 ff, sm floats while gn rises
xmn_sa mn1_off gn vss vss sg13_hv_nmos w=1u l=0.6u $ small load on gn
xmp_sk mn1_off mn1_on vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u $ keeper, snaps mn1_off up after the trip and holds it against the gn edge; loses to xmn_sa
xmp_sr sm mn1_on vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u $ lifts sm with the keeper, so xmp_sb conducts fully

xmn_on mn1_on mn1_off vss vss sg13_hv_nmos w=3u l=0.6u $ holds mn1_on low against the channel of xmp_pb as pcmd falls; strong, so it trips early on mn1_off
xmp_on mn1_on mn1_off vdd3 vdd3 sg13_hv_pmos w=0.5u l=1u $ weak, so mn1_on falls once mn1_off passes about 1 v
xcon mn1_on vss cap_cmim w=5.77u l=5.77u $ 50 ff, as xmn_on; the drawn gate-drain wiring of xmp_pb adds to its kick

* pcmd = not (inb or mn1_on)
* inb sits on the vdd3 side, so pm is driven whenever it is cut off from pcmd
xmn_pa pcmd inb vss vss sg13_hv_nmos w=2u l=0.6u $ pcmd fall starts the falling edge
xmn_pb pcmd mn1_on vss vss sg13_hv_nmos w=1u l=0.6u
xmp_pa pm inb vdd3 vdd3 sg13_hv_pmos w=3u l=0.5u $ 3x for the series pair; wider dumps more channel charge into pm and mn1_on
xmp_pb pcmd mn1_on pm vdd3 sg13_hv_pmos w=3u l=0.5u
xcpcmd pcmd vss cap_cmim w=3.65u l=3.65u $ 20 ff against the overlap of the nor devices
xcpm pm vss cap_cmim w=3.65u l=3.65u $ 20 ff, takes the channel charge of xmp_pa as inb rises

* tbbm delay line
* the same hv devices and mim loads as the floating path
xmn_d1 d1 in vss vss sg13_hv_nmos w=0.5u l=0.6u $ minimum, delay set by xcd1
xmp_d1 d1 in vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d2 d2 d1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_d2 d2 d1 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d3 d3 d2 vss vss sg13_hv_nmos w=0.5u l=0.6u $ minimum, delay set by xcd3
xmp_d3 d3 d2 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_d4 ind d3 vss vss sg13_hv_nmos w=2u l=0.6u $ stiff, so the ncmd fall does not drag ind below vss
xmp_d4 ind d3 vdd3 vdd3 sg13_hv_pmos w=4u l=0.5u
xcd1 d1 vss cap_cmim w=13.2u l=13.2u $ 260 ff, covers the drawn fls at ff_hot with 0.6 ns to spare
xcd3 d3 vss cap_cmim w=13.2u l=13.2u $ as xcd1
xcind ind vss cap_cmim w=8.2u l=8.2u $ 100 ff against the channel of xmp_nb as ncmd falls

* ncmd = not (in or ind), so its rise waits tbbm for ind
xmn_na ncmd in vss vss sg13_hv_nmos w=1u l=0.6u $ drives the chain's first stage, 2.4 um of gate
xmn_nb ncmd ind vss vss sg13_hv_nmos w=1u l=0.6u
xmp_na nm in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u $ 2x for the series pair; wider dumps more channel charge into nm
xmp_nb ncmd ind nm vdd3 sg13_hv_pmos w=2u l=0.5u
xcncmd ncmd vss cap_cmim w=3.65u l=3.65u $ 20 ff, holds ncmd against the in edge
xcnm nm vss cap_cmim w=7.75u l=7.75u $ 90 ff, takes the channel charge of xmp_na as in rises; the drawn nm has little junction of its own

* mp3's own n-wells put about 45 ff from y2 to the substrate (two of 251 um2 and 80 um of
* edge each, at 2 to 7 v). Capacitance extraction leaves it out and LVS refuses an ideal
* capacitor here, so the layout script adds it to the extracted netlist that is signed off.
.ends
