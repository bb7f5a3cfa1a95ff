* instance with one node too few
.subckt kistack_pair a b c
x1 a b c 0 sg13_hv_nmos w=1u l=0.6u
.ends
x1 a b kistack_pair
.end
