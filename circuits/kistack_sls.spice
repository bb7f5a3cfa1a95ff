* kistack_sls
.subckt kistack_sls a ab y vddl vdd3 vss
* vddl is left unconnected because the inputs arrive on vddl from the kit inverters

* input pair
* wide so that 1.08 v on the gate beats the latch pmos at ss_cold
* l is 0.45u because the gate never sees more than vddl
xmna qb a vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xmnb q ab vss vss sg13_hv_nmos w=8u l=0.45u ng=2

* latch
* long and narrow to lose every fight with the input pair, which still flips down to vddl of about 0.85 v at ss_cold
xmpq q qb vdd3 vdd3 sg13_hv_pmos w=0.6u l=1u ng=1
xmpqb qb q vdd3 vdd3 sg13_hv_pmos w=0.6u l=1u ng=1

* low-side keepers
* hold the low node at vss against the charge of its input device as it turns off,
* which otherwise drove q 0.44 v below vss; off before the other side must rise
xmkq q qb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmkqb qb q vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* power-up bias
* gate capacitor from qb to vdd3 so that the latch wakes with y low while vddl is still below threshold
xcqb vdd3 qb vdd3 vdd3 sg13_hv_pmos w=1u l=1u ng=1

* output buffer
* first stage skewed low so that it sees the slow rise of q early, which evens the two edges
xmn1 yb q vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xmp1 yb q vdd3 vdd3 sg13_hv_pmos w=0.5u l=0.5u ng=1
* second stage sized for the 2u/4u gate and 30 fF of wire on y
xmn2 y yb vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xmp2 y yb vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u ng=1
.ends
