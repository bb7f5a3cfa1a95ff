* kistack_nchain
.subckt kistack_nchain in gn vdd3 vss
* l at the 3.3 v gate-drive minimum in every stage (0.6u nmos, 0.5u pmos)

* first stage
* small to keep the load on the ncmd gate low, with a wide pmos to speed the fall path
xmn1 n1 in vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1
xmp1 n1 in vdd3 vdd3 sg13_hv_pmos w=1.8u l=0.5u ng=1

* second stage
* nmos wide to speed the fall path
xmn2 n2 n1 vss vss sg13_hv_nmos w=0.8u l=0.6u ng=1
xmp2 n2 n1 vdd3 vdd3 sg13_hv_pmos w=1.5u l=0.5u ng=1

* third stage
* pmos wide because mn1 has its largest gate capacitance at the start of the gn fall
xmn3 n3 n2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmp3 n3 n2 vdd3 vdd3 sg13_hv_pmos w=3u l=0.5u ng=1

* gn driver
* kept weak on purpose so that gn edges are about 1.5 ns into mn1, mp4 and the wire,
* which limits the initial current of the nmos stack
xmn4 gn n3 vss vss sg13_hv_nmos w=0.9u l=0.6u ng=1
xmp4 gn n3 vdd3 vdd3 sg13_hv_pmos w=2u l=0.5u ng=1
.ends
