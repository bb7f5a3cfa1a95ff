* kistack10_fls
.subckt kistack10_fls in gp vhv10 vhv vdd3 vss

* input complement
xmn_inb inb in vss vss sg13_hv_nmos w=1u l=0.6u $ small load on pcmd
xmp_inb inb in vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u $ twice the nmos for a balanced threshold
xc_in in vss cap_cmim w=4.5u l=4.5u $ 30 fF against the kick of the pcmd gate, as in the 6.6 v shifter

* kick timing
* Each stage after dly1 passes the edges that follow a rising pcmd quickly and the others
* slowly, so a short pcmd pulse is stretched on its way to dly6 and never swallowed.
xmn_dly1 dly1 inb vss vss sg13_hv_nmos w=1.5u l=0.6u $ drives the nand, the nor and dly2
xmp_dly1 dly1 inb vdd3 vdd3 sg13_hv_pmos w=3u l=0.5u $ stiff, kick_q returns into dly1 through the nand's top device
xmn_dly2 dly2 dly1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_dly2 dly2 dly1 vdd3 vdd3 sg13_hv_pmos w=0.5u l=1u $ slow rise
xmn_dly3 dly3 dly2 vss vss sg13_hv_nmos w=0.5u l=2u $ slow fall
xmp_dly3 dly3 dly2 vdd3 vdd3 sg13_hv_pmos w=1u l=1u $ long and loaded, sets the kick width
xmn_dly4 dly4 dly3 vss vss sg13_hv_nmos w=1u l=0.6u $ ends the kick
xmp_dly4 dly4 dly3 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u $ slow rise
xmn_dly5 dly5 dly4 vss vss sg13_hv_nmos w=0.5u l=1.2u $ slow fall
xmp_dly5 dly5 dly4 vdd3 vdd3 sg13_hv_pmos w=1u l=0.5u
xmn_dly6 dly6 dly5 vss vss sg13_hv_nmos w=1u l=0.6u
xmp_dly6 dly6 dly5 vdd3 vdd3 sg13_hv_pmos w=0.5u l=1u $ slow rise, ends the pull late
xc_dly1 dly1 vss cap_cmim w=4.1u l=4.1u $ 25 fF, holds dly1 when kick_q returns through the nand's top device
xc_dly2 dly2 vss cap_cmim w=5.4u l=5.4u $ 44 fF
xc_dly3 dly3 vss cap_cmim w=4u l=4u $ 24 fF
xc_dly4 dly4 vss cap_cmim w=3.7u l=3.7u $ 20 fF
xc_dly5 dly5 vss cap_cmim w=3.7u l=3.7u $ 20 fF
xc_dly6 dly6 vss cap_cmim w=3.7u l=3.7u $ 20 fF

* kick pulses
* kick_q = nand(dly1, dly4) and pull_q = nor(dly1, dly6) share dly1, so they cannot overlap
* for any input pattern. dly6 lags dly4 by two stages, so the pulse that parks the latch
* lasts at least as long as the one that sets it, and a short pcmd pulse leaves gp at vhv10.
xmn_kq1 kick_q dly1 kick_q_s vss sg13_hv_nmos w=3u l=0.6u $ early input on top, so no charge is shared at the opposite edge
xmn_kq2 kick_q_s dly4 vss vss sg13_hv_nmos w=3u l=0.6u
xmp_kq1 kick_q dly4 vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u $ ends the kick within a stage, so its gate is off before the opposite kick
xmp_kq2 kick_q dly1 vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u $ ends the kick when a short pulse falls
xmp_pq1 pull_q_s dly6 vdd3 vdd3 sg13_hv_pmos w=3u l=0.5u $ series pair, as wide as the nand's nmos
xmp_pq2 pull_q dly1 pull_q_s vdd3 sg13_hv_pmos w=3u l=0.5u $ early input next to the output, as in the nand
xmn_pq1 pull_q dly6 vss vss sg13_hv_nmos w=1u l=0.6u
xmn_pq2 pull_q dly1 vss vss sg13_hv_nmos w=1u l=0.6u $ ends the pull when the input returns early
xc_kq_s kick_q_s vss cap_cmim w=3.65u l=3.65u $ 20 fF, holds the inner node when a short pulse turns the top device off last
xc_pq_s pull_q_s vss cap_cmim w=3.65u l=3.65u $ as xc_kq_s
xc_pq pull_q vss cap_cmim w=2.6u l=2.6u $ 10 fF, holds pull_q when both nor inputs rise

* complements, pull_qb with kick_q and kick_qb with pull_q
xmn_pqb pull_qb kick_q vss vss sg13_hv_nmos w=0.5u l=0.6u
xmp_pqb pull_qb kick_q vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u
xmn_kqb kick_qb pull_q vss vss sg13_hv_nmos w=1.5u l=0.6u $ as the nand stack
xmp_kqb kick_qb pull_q vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u $ as xmp_kq1

* kick nodes in the rail ramp
* The kick gates follow vhv10 through their restore resistors, three times as fast as vdd3
* rises, and couple into kick_q and kick_qb while no device holds them. 100 fF to vss keeps
* the node below the vdd3 well of the pmos driving it.
xc_kq kick_q vss cap_cmim w=8.2u l=8.2u $ 100 fF, twice the kick cap
xc_kqb kick_qb vss cap_cmim w=8.2u l=8.2u $ as xc_kq

* branch pulling qb, held while in is high and pulsed at its rise
* While the level switch is off, its resistor's body capacitance drains to vss. At the
* edge that turns the switch on, foot shares charge with it, which pulls the latch node
* down hard for the first nanosecond, ahead of the kick.
xmn_lvl_qb foot_qb in lvl_qb vss sg13_hv_nmos w=0.5u l=0.6u
xr_lvl_qb lvl_qb vss vss rhigh w=0.5u l=33.2u b=39 $ 4 Mohm, about 0.5 uA from vhv while held
xmn_rst_qb lvl_qb inb vss vss sg13_hv_nmos w=0.5u l=0.6u $ empties the resistor's capacitance within a nanosecond of the opposite phase, so a short pulse still finds it empty
xmn_pul_qb foot_qb pull_qb vss vss sg13_hv_nmos w=0.5u l=2.4u $ about 55 uA at tt, weakest of the stack so the cascodes follow their gates; the clamp takes it after the flip
xmn_cas1_qb mid_qb vdd3 foot_qb vss sg13_hv_nmos w=2u l=0.6u $ wide, so foot stays high and mid follows it down
xmn_cas2_qb upper_qb vhv mid_qb vss sg13_hv_nmos w=2u l=0.6u $ source near 5 v, high threshold
xmn_top_qb qb bias_qb upper_qb vss sg13_hv_nmos w=2u l=0.6u $ source near 7 v
xc_foot_qb foot_qb vss cap_cmim w=3.16u l=3.16u $ 15 fF, foot falls no faster than mid

* branch pulling q, held while in is low and pulsed at its fall
xmn_lvl_q foot_q inb lvl_q vss sg13_hv_nmos w=0.5u l=0.6u
xr_lvl_q lvl_q vss vss rhigh w=0.5u l=33.2u b=39
xmn_rst_q lvl_q in vss vss sg13_hv_nmos w=0.5u l=0.6u
xmn_pul_q foot_q pull_q vss vss sg13_hv_nmos w=0.5u l=2.4u
xmn_cas1_q mid_q vdd3 foot_q vss sg13_hv_nmos w=2u l=0.6u
xmn_cas2_q upper_q vhv mid_q vss sg13_hv_nmos w=2u l=0.6u
xmn_top_q q bias_q upper_q vss sg13_hv_nmos w=2u l=0.6u
xc_foot_q foot_q vss cap_cmim w=3.16u l=3.16u

* top gate bias, k = 0.75
xr_up_qb qb bias_qb vss rhigh w=0.5u l=33.2u b=4 $ 0.5 Mohm
xr_dn_qb bias_qb vhv vss rhigh w=0.5u l=33.2u b=14 $ 1.5 Mohm
xc_up_qb bias_qb qb cap_cmim w=8.2u l=8.2u $ 100 fF against about 34 fF of rhigh body and top gate at bias
xr_up_q q bias_q vss rhigh w=0.5u l=33.2u b=4
xr_dn_q bias_q vhv vss rhigh w=0.5u l=33.2u b=14
xc_up_q bias_q q cap_cmim w=8.2u l=8.2u

* latch
xmp_qb qb q vhv10 vhv10 sg13_hv_pmos w=0.5u l=1u $ holds the high node against its divider, and loses to the pulsed pull at every corner
xmp_q q qb vhv10 vhv10 sg13_hv_pmos w=0.5u l=1u
xmn_clamp_qb qb q vhv vss sg13_hv_nmos w=3u l=0.6u $ takes the rest of the pulsed current within 0.1 v
xmn_clamp_q q qb vhv vss sg13_hv_nmos w=3u l=0.6u

* power-up state
* In the ramp qb is pulled along with vhv10 and q with vhv, so the latch wakes with gp at
* vhv10 and mp1 off. The level branches are far too weak to set it.
xc_wake_qb qb vhv10 cap_cmim w=3.65u l=3.65u $ 20 fF
xc_wake_q q vhv cap_cmim w=3.65u l=3.65u $ 20 fF, loads q as xc_wake_qb loads qb

* kick up the rising latch node
xmp_kick_q q kgate_q vhv10 vhv10 sg13_hv_pmos w=4u l=0.5u $ narrower than xmp_kick_qb, so of two equal kicks the one that parks the latch wins
xc_kick_q kgate_q kick_q cap_cmim w=5.77u l=5.77u $ 50 fF; top plate on the kick gate
xr_kick_q kgate_q vhv10 vss rhigh w=0.5u l=33.2u b=9 $ 1 Mohm
xmp_kick_qb qb kgate_qb vhv10 vhv10 sg13_hv_pmos w=6u l=0.5u
xc_kick_qb kgate_qb kick_qb cap_cmim w=5.77u l=5.77u
xr_kick_qb kgate_qb vhv10 vss rhigh w=0.5u l=33.2u b=9

* buffer
* The nmos sources sit at vhv, so their thresholds are near 1.7 v.
xmp_buf1 buf1 q vhv10 vhv10 sg13_hv_pmos w=0.5u l=0.5u $ slow rise, so buf2's pmos takes what buf1 couples into buf2
xmn_buf1 buf1 q vhv vss sg13_hv_nmos w=0.5u l=0.6u $ as weak as the pmos, so the two gp delays stay within 1 ns
xmp_buf2 buf2 buf1 vhv10 vhv10 sg13_hv_pmos w=8u l=0.5u $ holds buf2 at vhv10 while buf1 rises into it through 8 fF of wiring, before the nmos conducts
xmn_buf2 buf2 buf1 vhv vss sg13_hv_nmos w=5u l=0.6u
xmp_buf3 gp buf2 vhv10 vhv10 sg13_hv_pmos w=14u l=0.5u ng=2
xmn_buf3 gp buf2 vhv vss sg13_hv_nmos w=14u l=0.6u ng=4

* wire estimate
cw_buf12 buf1 buf2 8f

.ends
