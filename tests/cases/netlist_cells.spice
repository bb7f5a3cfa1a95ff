.subckt kistack_top in out vhv vss
xdrv in out mid vhv vss kistack_drive k=2
XMP1 mid in vhv vhv sg13_hv_pmos w=2u l=0.5u
xgnd spare in gnd GND sg13_hv_nmos w=1u l=0.6u
c1 mid vss 20f
.ends kistack_top
