* kistack_nchain
.subckt kistack_nchain in gn vdd3 vss
* every stage at the 3.3 v gate-drive minimum length (0.6u nmos, 0.5u pmos)

* first stage
xmn1 n1 in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 $ its fall starts the gn rise, the slower path
xmp1 n1 in vdd3 vdd3 sg13_hv_pmos w=1.2u l=0.5u ng=1 $ near xmn1, so that an ncmd fall kicks n1 little and n1 rises gently into n2

* second stage
xmn2 n2 n1 vss vss sg13_hv_nmos w=0.8u l=0.6u ng=1 $ small, so the edges of n1 couple little into n2
xmp2 n2 n1 vdd3 vdd3 sg13_hv_pmos w=1.5u l=0.5u ng=1 $ as xmn2
xcn2 n2 vss cap_cmim w=4u l=4u $ 24 fF, holds the kick from n1 under 60 mv at ff_cold and ff_hot

* third stage
xmn3 n3 n2 vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 $ its fall starts the gn rise
xmp3 n3 n2 vdd3 vdd3 sg13_hv_pmos w=3u l=0.5u ng=1 $ mn1 has its largest gate capacitance at the start of the gn fall
xcn3 n3 vss cap_cmim w=4u l=4u $ 24 fF, as xcn2 for the kick from n2

* gn driver
* weak on purpose, so that gn rises in about 1.7 ns at ff_hot into the drawn mn1, mp4 and
* their wiring, which limits the initial current of the nmos stack on the falling edge
xmn4 gn n3 vss vss sg13_hv_nmos w=1.6u l=0.6u ng=1 $ gn falls faster than it rises, because turning mn1 off early only widens the dead time; sized for the drawn gn net
xmp4 gn n3 vdd3 vdd3 sg13_hv_pmos w=3u l=0.5u ng=1 $ sets the gn rise, 2.5 ns at ss_hot into the drawn driver
.ends
