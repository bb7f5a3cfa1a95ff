* nmos in an isolated p-well, its well on the drain rail
.subckt boxed drain gate vss
xmn drain gate pw pw sg13_hv_nmos w=1u l=0.6u
xiso pw nw vss isolbox w=5u l=5u
xc nw pw cap_cmim w=5u l=5u
rnw nw drain 1k
.ends boxed
vhv vhv 0 7.6
xbox vhv gate 0 boxed
.end
