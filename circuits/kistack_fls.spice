* kistack_fls
.subckt kistack_fls in gp vhv vdd3 vss

* input complement
xmn_inb inb in vss vss sg13_hv_nmos w=1u l=0.6u $ small load on pcmd, drives the q branch and the kick timing
xmp_inb inb in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u $ twice the nmos for a balanced threshold
xc_in in vss cap_cmim w=4.5u l=4.5u $ 30 fF, damps the kick that the pcmd gate's own devices put on in, small because it delays gp

* kick timing
xmn_dly1 dly1 inb vss vss sg13_hv_nmos w=0.5u l=0.6u $ minimum inverter, dly1 follows in
xmp_dly1 dly1 inb vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u $ minimum inverter
xmn_dly2 dly2 dly1 vss vss sg13_hv_nmos w=0.5u l=0.6u $ short, so little channel charge reaches dly2 from the fast dly1 edge
xmp_dly2 dly2 dly1 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u $ as xmn_dly2
xmn_dly3 dly3 dly2 vss vss sg13_hv_nmos w=0.5u l=1u $ long and loaded, sets the kick width
xmp_dly3 dly3 dly2 vdd3 vdd3 sg13_hv_pmos w=1u l=1u $ long and loaded, sets the kick width
xmn_dly4 dly4 dly3 vss vss sg13_hv_nmos w=0.5u l=0.6u $ last stage, ends the kick after in rises
xmp_dly4 dly4 dly3 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u $ last stage, ends the kick after in rises
xc_dly1 dly1 vss cap_cmim w=2.3u l=2.3u $ 8 fF, the minimum inverter's own channel charge from the fast inb edge stays under 50 mV
xc_dly2 dly2 vss cap_cmim w=5.4u l=5.4u $ 44 fF, the faster stage keeps its share of the kick width
xc_dly3 dly3 vss cap_cmim w=4u l=4u $ 24 fF, about 1.3 ns of kick at tt
xc_dly4 dly4 vss cap_cmim w=3.7u l=3.7u $ 20 fF, holds dly4 when the nand's inner node jumps under its gate

* kick pulses
* Each nand output is low for three stages after its edge. The early input sits at the
* top of the stack, so the inner node is already low when the late input turns on at
* the other edge and no charge is shared with the output there.
xmn_kq1 kick_q dly1 kick_q_s vss sg13_hv_nmos w=2u l=0.6u $ fast fall into the 50 fF kick cap
xmn_kq2 kick_q_s dly4 vss vss sg13_hv_nmos w=2u l=0.6u $ fast fall, ends the kick after in rises
xmp_kq1 kick_q dly4 vdd3 vdd3 sg13_hv_pmos w=0.5u l=1u $ slow return, so the kick gate does not push q above vhv
xmp_kq2 kick_q dly1 vdd3 vdd3 sg13_hv_pmos w=0.5u l=0.5u $ holds only, narrow against coupling, the narrowest whose generated layout meets the metal rules
xmn_kqb1 kick_qb inb kick_qb_s vss sg13_hv_nmos w=2u l=0.6u $ fast fall into the 50 fF kick cap
xmn_kqb2 kick_qb_s dly3 vss vss sg13_hv_nmos w=2u l=0.6u $ fast fall, ends the kick after in falls
xmp_kqb1 kick_qb dly3 vdd3 vdd3 sg13_hv_pmos w=0.5u l=1u $ slow return, so the kick gate does not push qb above vhv
xmp_kqb2 kick_qb inb vdd3 vdd3 sg13_hv_pmos w=0.5u l=0.5u $ as xmp_kq2
xc_kq kick_q vss cap_cmim w=4.1u l=4.1u $ 25 fF, holds kick_q while vdd3 is below every threshold in the ramp
xc_kqb kick_qb vss cap_cmim w=4.1u l=4.1u $ as xc_kq

* level branch pulling qb, on while in is high
xmn_in_qb foot_qb in vss vss sg13_hv_nmos w=0.5u l=1.8u $ sets the level current, 72 uA at tt; the narrowest width whose generated layout meets the metal rules
xmn_cas_qb casc_qb vdd3 foot_qb vss sg13_hv_nmos w=1u l=0.6u $ stronger than the input, so casc follows foot down at the edge
xmn_top_qb qb bias_qb casc_qb vss sg13_hv_nmos w=2u l=0.6u $ wide, follows its gate and holds casc near 3 v as qb starts to fall
xc_foot_qb foot_qb vss cap_cmim w=2.3u l=2.3u $ 8 fF, holds foot when the long input device's gate charge arrives before its current

* level branch pulling q, on while in is low
xmn_in_q foot_q inb vss vss sg13_hv_nmos w=0.5u l=1.8u $ as xmn_in_qb
xmn_cas_q casc_q vdd3 foot_q vss sg13_hv_nmos w=1u l=0.6u $ as xmn_cas_qb
xmn_top_q q bias_q casc_q vss sg13_hv_nmos w=2u l=0.6u $ as xmn_top_qb
xc_foot_q foot_q vss cap_cmim w=2.3u l=2.3u $ as xc_foot_qb

* top gate bias, qb side
* The node holds about 30 fF to vss from the rhigh bodies, which acts as the lower arm
* capacitor, so no cap_cmim is placed there.
xr_up_qb qb bias_qb vss rhigh w=0.5u l=33.2u b=7 $ 0.8 Mohm, 2 Mohm in all keeps the parked draw near 2.6 uA at ff_hot
xr_dn_qb bias_qb vdd3 vss rhigh w=0.5u l=33.2u b=11 $ 1.2 Mohm, k = 0.6
xc_up_qb bias_qb qb cap_cmim w=5.48u l=5.48u $ 45 fF against the 30 fF at bias, k near 0.6 through the edges; top plate on bias, so the bottom plate's own load sits on qb

* top gate bias, q side
xr_up_q q bias_q vss rhigh w=0.5u l=33.2u b=7 $ as xr_up_qb
xr_dn_q bias_q vdd3 vss rhigh w=0.5u l=33.2u b=11 $ as xr_dn_qb
xc_up_q bias_q q cap_cmim w=5.48u l=5.48u $ as xc_up_qb

* latch
xmp_qb qb q vhv vhv sg13_hv_pmos w=0.5u l=1u $ weaker than the level branch at every corner, 10 times the divider current
xmp_q q qb vhv vhv sg13_hv_pmos w=0.5u l=1u $ as xmp_qb
xmn_clamp_qb qb q vdd3 vss sg13_hv_nmos w=3u l=0.6u $ drops under 0.1 v at the level current, pulls qb down when q is kicked
xmn_clamp_q q qb vdd3 vss sg13_hv_nmos w=3u l=0.6u $ as xmn_clamp_qb

* kick up the rising latch node
* The kick gate is coupled down from the pulse and restored to vhv, so the pmos can only
* pull its node up to vhv, and its clamp then pulls the other node to vdd3.
xmp_kick_q q kgate_q vhv vhv sg13_hv_pmos w=4u l=0.5u $ beats xmn_clamp_q with about 2.5 v of gate drive
xc_kick_q kgate_q kick_q cap_cmim w=5.77u l=5.77u $ 50 fF, five times the gate and rhigh load; top plate on the kick gate, so the bottom plate's own load sits on the driven side
xr_kick_q kgate_q vhv vss rhigh w=0.5u l=33.2u b=5 $ 0.6 Mohm, 36 ns restore, droops little during the kick
xmp_kick_qb qb kgate_qb vhv vhv sg13_hv_pmos w=4u l=0.5u $ as xmp_kick_q
xc_kick_qb kgate_qb kick_qb cap_cmim w=5.77u l=5.77u $ as xc_kick_q
xr_kick_qb kgate_qb vhv vss rhigh w=0.5u l=33.2u b=5 $ as xr_kick_q

* buffer
xmp_buf1 buf1 q vhv vhv sg13_hv_pmos w=1u l=0.5u $ small load on the latch node
xmn_buf1 buf1 q vdd3 vss sg13_hv_nmos w=0.6u l=0.6u $ small load on the latch node
xmp_buf2 buf2 buf1 vhv vhv sg13_hv_pmos w=2u l=0.5u $ holds buf2 at vhv while buf1 rises into it through 8 fF of drawn wiring, yet slow enough that the last pmos's channel charge leaves gp near vhv
xmn_buf2 buf2 buf1 vdd3 vss sg13_hv_nmos w=3u l=0.6u $ fast fall, gp's rise ends mp1's current ahead of the nmos stack
xmp_buf3 gp buf2 vhv vhv sg13_hv_pmos w=10u l=0.5u ng=2 $ mp1 gate and wire, about 0.2 pF, in 0.5 ns at tt
xmn_buf3 gp buf2 vdd3 vss sg13_hv_nmos w=7u l=0.6u ng=2 $ body effect from vdd3, sized to match the pmos edge

.ends
