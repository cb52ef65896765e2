v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
cml_reset.sch: divider reset sink on a CML latch output
------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=q}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=reset}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
T {While reset is high the sink takes more than a latch tail (0.6 mA) from q,
so the latch holds q low whatever its clock and data do.} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=sink}
T {3 squares: limit the pull where the switch is strong (fast) and keep its drain junction off the 5 GHz node} 50 -110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=M1 w=4e-05 l=4.5e-07 ng=4 m=1 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 0 {name=l3 sig_type=std_logic lab=sink}
C {lab_pin.sym} -20 50 0 0 {name=l4 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l6 sig_type=std_logic lab=vss}
T {hv: the drain sits near vcc; 40 um gives over a tail's current from a 1.14 V gate at slow} 50 40 0 0 0.18 0.18 {}
C {capa.sym} 300 -100 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 300 -130 0 0 {name=l7 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 -70 0 0 {name=l8 sig_type=std_logic lab=vss}
T {q: 10 um Metal1 to the latch output, estimated} 320 -60 0 0 0.18 0.18 {}
