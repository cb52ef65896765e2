* devices case: followers, a reversed HBT, switches, an hv stage
.subckt stage in out vcc vss
XQ1 vcc in out vss npn13G2 Nx=1
XQ2 col base out vss npn13G2 Nx=1
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 out vss vss rppd w=1u l=30u
.ends stage

.subckt tall in out vcc vss
Xinner in mid vcc vss stage
XQ3 vcc in out vss npn13G2v Nx=1
XM2 vcc in out vss sg13_hv_nmos w=1u l=0.45u
.ends
