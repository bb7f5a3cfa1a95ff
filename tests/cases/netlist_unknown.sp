* instance of a cell that is neither defined nor in the kit
x1 a b 0 0 nokit_nmos w=1u l=1u
.end
