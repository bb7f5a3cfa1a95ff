* kistack10_nchain
.subckt kistack10_nchain in gn vdd3 vss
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
* The rise is weak on purpose, so that mn1's initial current on the falling edge stays
* limited. The fall is strong, because the mn1-off detector trips only once gn is within
* a few millivolts of vss, and gn's tail into the larger mn1 was the slowest part of it.
xmn4 gn n3 vss vss sg13_hv_nmos w=4u l=0.6u ng=1 $ gn under 2 ns from ncmd at ss_hot into the 54 um mn1
xmp4 gn n3 vdd3 vdd3 sg13_hv_pmos w=3.6u l=0.5u ng=1 $ sets the gn rise, under 2 ns from ncmd at ss_hot into the 54 um mn1 and the x1 helper
.ends
