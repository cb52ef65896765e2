v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tspc_reset.sch: divider reset pull-down on a TSPC master
------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=q}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=reset}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
T {Pulls the master node low while reset is high. The clock then rests high, so the
masters' output stacks are off and only their weak keepers oppose it.} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M1 w=1e-06 l=1.3e-07 ng=1 m=1 as=3.1e-13 ad=3.1e-13 ps=2.62e-06 pd=2.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 50 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 80 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1 um: many times six 0.15/1 um keepers, small on the master node} 50 40 0 0 0.18 0.18 {}
C {capa.sym} 300 -100 0 0 {name=C1 m=1 value=0.5f}
C {lab_pin.sym} 300 -130 0 0 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 -70 0 0 {name=l6 sig_type=std_logic lab=vss}
T {q: 5 um Metal1 to the master node, estimated} 320 -60 0 0 0.18 0.18 {}
