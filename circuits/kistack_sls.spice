* kistack_sls
.subckt kistack_sls a ab y vddl vdd3 vss
* vddl is left unconnected because the inputs arrive on vddl from the kit inverters

* input pair
xmna qb a vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ wide so that 1.08 v on the gate beats the latch pmos at ss_cold; the gate never sees more than vddl
xmnb q ab vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ as xmna

* latch
xmpq q qb vdd3 vdd3 sg13_hv_pmos w=0.6u l=0.5u ng=1 $ narrow to lose to the input pair at ss_cold; short, because its gate area couples the falling opposite node into q
xmpqb qb q vdd3 vdd3 sg13_hv_pmos w=0.6u l=0.5u ng=1 $ as xmpq

* low-side keepers
* they hold the low node against its input device's charge as it turns off, and are off before their own node must rise
xmkq q qb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 $ small, a wider keeper couples more of the opposite node's fall into q than it holds
xmkqb qb q vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 $ as xmkq

* latch node loads
* the low node floats for about 0.3 ns while the opposite node falls, and is driven below vss
* by the gate charge of the cross-coupled devices unless its own capacitance absorbs it
xcq q vss cap_cmim w=5u l=5u $ 38 fF, holds the dip under 60 mv at ff_hot; q rises through the weak latch pmos, so every femtofarad here adds to the rising delay
xcqbm vdd3 qb cap_cmim w=6u l=6u $ 54 fF, for qb carries less device capacitance than q; returned to vdd3 to help the power-up bias

* power-up bias
xcqb vdd3 qb vdd3 vdd3 sg13_hv_pmos w=1u l=1u ng=1 $ gate capacitor, so the latch wakes with y low while vddl is still below threshold

* output buffer
xmn1 yb q vss vss sg13_hv_nmos w=2u l=0.6u ng=1 $ skewed low to answer early in the slow rise of q, which evens the two edges
xmp1 yb q vdd3 vdd3 sg13_hv_pmos w=0.5u l=0.5u ng=1 $ minimum, as above
xcyb yb vss cap_cmim w=3u l=3u $ 14 fF against the kick of the fast q fall through xmn1
xmn2 y yb vss vss sg13_hv_nmos w=2u l=0.6u ng=1 $ sized for the driver's input and 20 fF of wire on y
xmp2 y yb vdd3 vdd3 sg13_hv_pmos w=6u l=0.5u ng=1 $ as xmn2
.ends
