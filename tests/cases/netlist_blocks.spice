.SUBCKT kistack_drive a y m vhv vss PARAMS: k=1
XMN3 y g vss vss sg13_hv_nmos w = 1u
+ l=0.6u m=2
xr1 g a vss rppd w=0.5u l=10u
.ENDS kistack_drive
