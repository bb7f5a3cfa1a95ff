* mim capacitor given a third node
xc top 0 0 cap_cmim w=5u l=5u
.end
