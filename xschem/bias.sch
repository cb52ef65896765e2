v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
bias.sch: reference diode and filtered nbias
------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -260 0 0 {name=p2 lab=nbias}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=1e-05 l=1e-06 ng=2 m=1 as=3.1e-12 ad=3.1e-12 ps=2.124e-05 pd=2.124e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {reference diode, 10 uA/um at iref sets nbias for every l=1u tail} 50 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=R1 w=1e-06 l=7.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 300 -30 0 0 {name=l11 sig_type=std_logic lab=nbias}
T {2 kohm, with C1 a 40 MHz filter against tail kickback; no DC current} 350 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1 model=cap_cmim w=3.6e-05 l=3.6e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 130 0 0 {name=l13 sig_type=std_logic lab=vss}
T {36x36 um, 2 pF decoupling of the nbias line} 350 80 0 0 0.18 0.18 {}
