v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
trim_dac: 6-bit bipolar offset trim DAC
------------------------------------------------------------} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} 0 -180 0 0 {name=p0 lab=code0}
C {ipin.sym} 120 -180 0 0 {name=p1 lab=code1}
C {ipin.sym} 240 -180 0 0 {name=p2 lab=code2}
C {ipin.sym} 360 -180 0 0 {name=p3 lab=code3}
C {ipin.sym} 480 -180 0 0 {name=p4 lab=code4}
C {ipin.sym} 600 -180 0 0 {name=p5 lab=code5}
C {iopin.sym} 720 -180 0 0 {name=p6 lab=out_p}
C {iopin.sym} 840 -180 0 0 {name=p7 lab=out_n}
C {ipin.sym} 960 -180 0 0 {name=p8 lab=nbias}
C {iopin.sym} 1080 -180 0 0 {name=p9 lab=vcc}
C {iopin.sym} 1200 -180 0 0 {name=p10 lab=vdd}
C {iopin.sym} 1320 -180 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rhigh.sym} 60 60 0 0 {name=R1 w=0.5u l=26.95u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 60 90 0 0 {name=l2 sig_type=std_logic lab=stack}
T {80 kohm: about 10 uA into Q1} -40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 400 60 0 0 {name=Q1 model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=stack}
C {lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 420 90 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l6 sig_type=std_logic lab=vss}
T {sets Vbe across R2; npn13G2v, because its collector sits two Vbe up, over the 1.4 V BVceo of npn13G2} 300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 30 0 0 {name=l7 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 60 0 1 {name=l8 sig_type=std_logic lab=stack}
C {lab_pin.sym} 760 90 0 0 {name=l9 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 760 60 0 0 {name=l10 sig_type=std_logic lab=vss}
T {carries Vbe/R2 into the mirror} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 60 0 0 {name=R2 w=0.5u l=31.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 30 0 0 {name=l11 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1080 90 0 0 {name=l12 sig_type=std_logic lab=vss}
T {16.6 kohm: twice the unit current of a 36 kohm R2 and 8 % more, against the comparator's halved degeneration, and 3.5 % for npn13G2v's lower Vbe; rppd like it, so the step tracks R} 980 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 60 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=16u l=0.5u ng=1 m=1 as=4.96p ad=4.96p ps=32.62u pd=32.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 90 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1400 60 0 1 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1440 30 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1440 60 0 0 {name=l16 sig_type=std_logic lab=vcc}
T {mirror diode, hv: sits near vcc; wide for a low Vsg} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 60 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=16u l=0.5u ng=1 m=1 as=4.96p ad=4.96p ps=32.62u pd=32.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 90 0 0 {name=l17 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1740 60 0 1 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1780 30 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 60 0 0 {name=l20 sig_type=std_logic lab=vcc}
T {matches M1, 1:1} 1660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=21 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 270 0 0 {name=l21 sig_type=std_logic lab=unit}
C {lab_pin.sym} 40 300 0 1 {name=l22 sig_type=std_logic lab=unit}
C {lab_pin.sym} 80 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {21 units: sets the unit current} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 380 300 0 1 {name=l26 sig_type=std_logic lab=unit}
C {lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {1 units of bit 0} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=2 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 270 0 0 {name=l29 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 720 300 0 1 {name=l30 sig_type=std_logic lab=unit}
C {lab_pin.sym} 760 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2 units of bit 1} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 270 0 0 {name=l33 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 1060 300 0 1 {name=l34 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1100 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {4 units of bit 2} 980 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 300 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=8 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 270 0 0 {name=l37 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 1400 300 0 1 {name=l38 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1440 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {8 units of bit 3} 1320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=16 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 270 0 0 {name=l41 sig_type=std_logic lab=sink4}
C {lab_pin.sym} 1740 300 0 1 {name=l42 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1780 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {16 units of bit 4} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 540 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=32 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 510 0 0 {name=l45 sig_type=std_logic lab=sink5}
C {lab_pin.sym} 40 540 0 1 {name=l46 sig_type=std_logic lab=unit}
C {lab_pin.sym} 80 570 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 540 0 0 {name=l48 sig_type=std_logic lab=vss}
T {32 units of bit 5} -40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 510 0 0 {name=l49 sig_type=std_logic lab=steer_p}
C {lab_pin.sym} 380 540 0 1 {name=l50 sig_type=std_logic lab=code0}
C {lab_pin.sym} 420 570 0 0 {name=l51 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 420 540 0 0 {name=l52 sig_type=std_logic lab=vss}
T {switch scaled with its current} 300 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 540 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 510 0 0 {name=l53 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 720 540 0 1 {name=l54 sig_type=std_logic lab=inverse0}
C {lab_pin.sym} 760 570 0 0 {name=l55 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 760 540 0 0 {name=l56 sig_type=std_logic lab=vss}
T {matches the other switch} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 540 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=2 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 510 0 0 {name=l57 sig_type=std_logic lab=steer_p}
C {lab_pin.sym} 1060 540 0 1 {name=l58 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1100 570 0 0 {name=l59 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1100 540 0 0 {name=l60 sig_type=std_logic lab=vss}
T {switch scaled with its current} 980 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 540 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=2 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 510 0 0 {name=l61 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 1400 540 0 1 {name=l62 sig_type=std_logic lab=inverse1}
C {lab_pin.sym} 1440 570 0 0 {name=l63 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1440 540 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matches the other switch} 1320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 540 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=4 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 510 0 0 {name=l65 sig_type=std_logic lab=steer_p}
C {lab_pin.sym} 1740 540 0 1 {name=l66 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1780 570 0 0 {name=l67 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 1780 540 0 0 {name=l68 sig_type=std_logic lab=vss}
T {switch scaled with its current} 1660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 780 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=4 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 750 0 0 {name=l69 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 40 780 0 1 {name=l70 sig_type=std_logic lab=inverse2}
C {lab_pin.sym} 80 810 0 0 {name=l71 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 80 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches the other switch} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=8 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 750 0 0 {name=l73 sig_type=std_logic lab=steer_p}
C {lab_pin.sym} 380 780 0 1 {name=l74 sig_type=std_logic lab=code3}
C {lab_pin.sym} 420 810 0 0 {name=l75 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 420 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {switch scaled with its current} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 780 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=8 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 750 0 0 {name=l77 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 720 780 0 1 {name=l78 sig_type=std_logic lab=inverse3}
C {lab_pin.sym} 760 810 0 0 {name=l79 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 760 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matches the other switch} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=16 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 750 0 0 {name=l81 sig_type=std_logic lab=steer_p}
C {lab_pin.sym} 1060 780 0 1 {name=l82 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1100 810 0 0 {name=l83 sig_type=std_logic lab=sink4}
C {lab_pin.sym} 1100 780 0 0 {name=l84 sig_type=std_logic lab=vss}
T {switch scaled with its current} 980 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 780 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=16 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 750 0 0 {name=l85 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 1400 780 0 1 {name=l86 sig_type=std_logic lab=inverse4}
C {lab_pin.sym} 1440 810 0 0 {name=l87 sig_type=std_logic lab=sink4}
C {lab_pin.sym} 1440 780 0 0 {name=l88 sig_type=std_logic lab=vss}
T {matches the other switch} 1320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 780 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=32 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 750 0 0 {name=l89 sig_type=std_logic lab=steer_p}
C {lab_pin.sym} 1740 780 0 1 {name=l90 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1780 810 0 0 {name=l91 sig_type=std_logic lab=sink5}
C {lab_pin.sym} 1780 780 0 0 {name=l92 sig_type=std_logic lab=vss}
T {switch scaled with its current} 1660 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1020 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=32 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 990 0 0 {name=l93 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 40 1020 0 1 {name=l94 sig_type=std_logic lab=inverse5}
C {lab_pin.sym} 80 1050 0 0 {name=l95 sig_type=std_logic lab=sink5}
C {lab_pin.sym} 80 1020 0 0 {name=l96 sig_type=std_logic lab=vss}
T {matches the other switch} -40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1050 0 0 {name=l97 sig_type=std_logic lab=inverse0}
C {lab_pin.sym} 380 1020 0 1 {name=l98 sig_type=std_logic lab=code0}
C {lab_pin.sym} 420 990 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1020 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {minimum inverter} 300 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1020 0 0 {name=M28 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 990 0 0 {name=l101 sig_type=std_logic lab=inverse0}
C {lab_pin.sym} 720 1020 0 1 {name=l102 sig_type=std_logic lab=code0}
C {lab_pin.sym} 760 1050 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1020 0 0 {name=l104 sig_type=std_logic lab=vss}
T {minimum inverter} 640 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1020 0 0 {name=M23 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 1050 0 0 {name=l105 sig_type=std_logic lab=inverse1}
C {lab_pin.sym} 1060 1020 0 1 {name=l106 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1100 990 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1020 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {minimum inverter} 980 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1020 0 0 {name=M29 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 990 0 0 {name=l109 sig_type=std_logic lab=inverse1}
C {lab_pin.sym} 1400 1020 0 1 {name=l110 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1440 1050 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1020 0 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum inverter} 1320 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1020 0 0 {name=M24 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1050 0 0 {name=l113 sig_type=std_logic lab=inverse2}
C {lab_pin.sym} 1740 1020 0 1 {name=l114 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1780 990 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1020 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {minimum inverter} 1660 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1260 0 0 {name=M30 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 1230 0 0 {name=l117 sig_type=std_logic lab=inverse2}
C {lab_pin.sym} 40 1260 0 1 {name=l118 sig_type=std_logic lab=code2}
C {lab_pin.sym} 80 1290 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1260 0 0 {name=l120 sig_type=std_logic lab=vss}
T {minimum inverter} -40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1260 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1290 0 0 {name=l121 sig_type=std_logic lab=inverse3}
C {lab_pin.sym} 380 1260 0 1 {name=l122 sig_type=std_logic lab=code3}
C {lab_pin.sym} 420 1230 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1260 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {minimum inverter} 300 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1260 0 0 {name=M31 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 1230 0 0 {name=l125 sig_type=std_logic lab=inverse3}
C {lab_pin.sym} 720 1260 0 1 {name=l126 sig_type=std_logic lab=code3}
C {lab_pin.sym} 760 1290 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1260 0 0 {name=l128 sig_type=std_logic lab=vss}
T {minimum inverter} 640 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1260 0 0 {name=M26 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 1290 0 0 {name=l129 sig_type=std_logic lab=inverse4}
C {lab_pin.sym} 1060 1260 0 1 {name=l130 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1100 1230 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1260 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {minimum inverter} 980 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1260 0 0 {name=M32 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 1230 0 0 {name=l133 sig_type=std_logic lab=inverse4}
C {lab_pin.sym} 1400 1260 0 1 {name=l134 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1440 1290 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1260 0 0 {name=l136 sig_type=std_logic lab=vss}
T {minimum inverter} 1320 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1260 0 0 {name=M27 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1290 0 0 {name=l137 sig_type=std_logic lab=inverse5}
C {lab_pin.sym} 1740 1260 0 1 {name=l138 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1780 1230 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1260 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {minimum inverter} 1660 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1500 0 0 {name=M33 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 1470 0 0 {name=l141 sig_type=std_logic lab=inverse5}
C {lab_pin.sym} 40 1500 0 1 {name=l142 sig_type=std_logic lab=code5}
C {lab_pin.sym} 80 1530 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1500 0 0 {name=l144 sig_type=std_logic lab=vss}
T {minimum inverter} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M36 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1470 0 0 {name=l145 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 380 1500 0 1 {name=l146 sig_type=std_logic lab=unit}
C {lab_pin.sym} 420 1530 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l148 sig_type=std_logic lab=vss}
T {one unit on out_n: code 32 balances 32 units} 300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1500 0 0 {name=M34 model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1 as=3.1p ad=3.1p ps=20.62u pd=20.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 1470 0 0 {name=l149 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 720 1500 0 1 {name=l150 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 760 1530 0 0 {name=l151 sig_type=std_logic lab=steer_p}
C {lab_pin.sym} 760 1500 0 0 {name=l152 sig_type=std_logic lab=vss}
T {cascode, hv, 10 um: holds its source above the sinks at twice the unit current; out_p sits near vcc} 640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1500 0 0 {name=M35 model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1 as=3.1p ad=3.1p ps=20.62u pd=20.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 1470 0 0 {name=l153 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1060 1500 0 1 {name=l154 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1100 1530 0 0 {name=l155 sig_type=std_logic lab=steer_n}
C {lab_pin.sym} 1100 1500 0 0 {name=l156 sig_type=std_logic lab=vss}
T {matches M34} 980 1550 0 0 0.2 0.2 {}
