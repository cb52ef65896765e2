v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mux: CML 2:1 with forced select
------------------------------------------------------------} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} 0 -180 0 0 {name=p0 lab=a_p}
C {ipin.sym} 120 -180 0 0 {name=p1 lab=a_n}
C {ipin.sym} 240 -180 0 0 {name=p2 lab=b_p}
C {ipin.sym} 360 -180 0 0 {name=p3 lab=b_n}
C {ipin.sym} 480 -180 0 0 {name=p4 lab=sel_p}
C {ipin.sym} 600 -180 0 0 {name=p5 lab=sel_n}
C {ipin.sym} 720 -180 0 0 {name=p6 lab=force}
C {ipin.sym} 840 -180 0 0 {name=p7 lab=force_sel}
C {opin.sym} 960 -180 0 0 {name=p8 lab=y_p}
C {opin.sym} 1080 -180 0 0 {name=p9 lab=y_n}
C {ipin.sym} 1200 -180 0 0 {name=p10 lab=nbias}
C {iopin.sym} 1320 -180 0 0 {name=p11 lab=vcc}
C {iopin.sym} 1440 -180 0 0 {name=p12 lab=vdd}
C {iopin.sym} 1560 -180 0 0 {name=p13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 30 0 0 {name=l1 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 40 60 0 1 {name=l2 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 80 90 0 0 {name=l3 sig_type=std_logic lab=emit_a}
C {lab_pin.sym} 80 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {a pair, Nx=1 at 1 mA near peak fT} -40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=y_p}
C {lab_pin.sym} 380 60 0 1 {name=l6 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 420 90 0 0 {name=l7 sig_type=std_logic lab=emit_a}
C {lab_pin.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches Q1} 300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 30 0 0 {name=l9 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 720 60 0 1 {name=l10 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 760 90 0 0 {name=l11 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 760 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {b pair, matches Q1} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=y_p}
C {lab_pin.sym} 1060 60 0 1 {name=l14 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1100 90 0 0 {name=l15 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 1100 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches Q3} 980 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 60 0 0 {name=R1 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 30 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 90 0 0 {name=l18 sig_type=std_logic lab=y_p}
T {250 ohm: 250 mV swing at 1 mA} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 60 0 0 {name=R2 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 30 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1760 90 0 0 {name=l20 sig_type=std_logic lab=y_n}
T {matches R1} 1660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 270 0 0 {name=l21 sig_type=std_logic lab=emit_a}
C {lab_pin.sym} 40 300 0 1 {name=l22 sig_type=std_logic lab=sel_p}
C {lab_pin.sym} 80 330 0 0 {name=l23 sig_type=std_logic lab=select}
C {lab_pin.sym} 80 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {select pair, Nx=1: light load on sel} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 380 300 0 1 {name=l26 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=select}
C {lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches Q5} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=88u l=1u ng=8 m=1 as=27.28p ad=27.28p ps=181u pd=181u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 270 0 0 {name=l29 sig_type=std_logic lab=select}
C {lab_pin.sym} 720 300 0 1 {name=l30 sig_type=std_logic lab=gate_select}
C {lab_pin.sym} 760 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1 mA select tail at 11 uA/um} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1080 300 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 1100 270 0 0 {name=l33 sig_type=std_logic lab=emit_a}
C {lab_pin.sym} 1060 300 0 1 {name=l34 sig_type=std_logic lab=pick_a}
C {lab_pin.sym} 1100 330 0 0 {name=l35 sig_type=std_logic lab=forced}
C {lab_pin.sym} 1100 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {forcing pair, npn13G2v: with force on its Vce is about vcc less vdd, up to 1.49 V, over npn13G2's 1.4 V BVceo; no collector resistor, which slowed the lane's operating point} 980 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1420 300 0 0 {name=Q8 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 1440 270 0 0 {name=l37 sig_type=std_logic lab=emit_b}
C {lab_pin.sym} 1400 300 0 1 {name=l38 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1440 330 0 0 {name=l39 sig_type=std_logic lab=forced}
C {lab_pin.sym} 1440 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {matches Q7} 1320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=88u l=1u ng=8 m=1 as=27.28p ad=27.28p ps=181u pd=181u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 270 0 0 {name=l41 sig_type=std_logic lab=forced}
C {lab_pin.sym} 1740 300 0 1 {name=l42 sig_type=std_logic lab=gate_force}
C {lab_pin.sym} 1780 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 mA forcing tail, as M1} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 540 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 510 0 0 {name=l45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 40 540 0 1 {name=l46 sig_type=std_logic lab=normal}
C {lab_pin.sym} 80 570 0 0 {name=l47 sig_type=std_logic lab=gate_select}
C {lab_pin.sym} 80 540 0 0 {name=l48 sig_type=std_logic lab=vss}
T {static pass switch} -40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 510 0 0 {name=l49 sig_type=std_logic lab=gate_select}
C {lab_pin.sym} 380 540 0 1 {name=l50 sig_type=std_logic lab=force}
C {lab_pin.sym} 420 570 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 540 0 0 {name=l52 sig_type=std_logic lab=vss}
T {turns the select tail off} 300 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 540 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 510 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 720 540 0 1 {name=l54 sig_type=std_logic lab=force}
C {lab_pin.sym} 760 570 0 0 {name=l55 sig_type=std_logic lab=gate_force}
C {lab_pin.sym} 760 540 0 0 {name=l56 sig_type=std_logic lab=vss}
T {static pass switch} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 540 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 510 0 0 {name=l57 sig_type=std_logic lab=gate_force}
C {lab_pin.sym} 1060 540 0 1 {name=l58 sig_type=std_logic lab=normal}
C {lab_pin.sym} 1100 570 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 540 0 0 {name=l60 sig_type=std_logic lab=vss}
T {turns the forcing tail off} 980 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 540 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l61 sig_type=std_logic lab=gate_select}
C {lab_pin.sym} 1420 570 0 0 {name=l62 sig_type=std_logic lab=vss}
T {150 fF: holds the tail gate against Cgd kicks} 1320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 540 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 510 0 0 {name=l63 sig_type=std_logic lab=gate_force}
C {lab_pin.sym} 1760 570 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matches C1} 1660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 780 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 810 0 0 {name=l65 sig_type=std_logic lab=normal}
C {lab_pin.sym} 40 780 0 1 {name=l66 sig_type=std_logic lab=force}
C {lab_pin.sym} 80 750 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 780 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {minimum inverter} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 750 0 0 {name=l69 sig_type=std_logic lab=normal}
C {lab_pin.sym} 380 780 0 1 {name=l70 sig_type=std_logic lab=force}
C {lab_pin.sym} 420 810 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {minimum inverter} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 780 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 810 0 0 {name=l73 sig_type=std_logic lab=other}
C {lab_pin.sym} 720 780 0 1 {name=l74 sig_type=std_logic lab=force_sel}
C {lab_pin.sym} 760 750 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {minimum inverter} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 750 0 0 {name=l77 sig_type=std_logic lab=other}
C {lab_pin.sym} 1060 780 0 1 {name=l78 sig_type=std_logic lab=force_sel}
C {lab_pin.sym} 1100 810 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {minimum inverter} 980 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 780 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 810 0 0 {name=l81 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 1400 780 0 1 {name=l82 sig_type=std_logic lab=normal}
C {lab_pin.sym} 1440 750 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 780 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {NOR, series pair: 5 uA base drive} 1320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 780 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 810 0 0 {name=l85 sig_type=std_logic lab=pick_a}
C {lab_pin.sym} 1740 780 0 1 {name=l86 sig_type=std_logic lab=other}
C {lab_pin.sym} 1780 750 0 0 {name=l87 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 1780 780 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {as M11} 1660 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1020 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 990 0 0 {name=l89 sig_type=std_logic lab=pick_a}
C {lab_pin.sym} 40 1020 0 1 {name=l90 sig_type=std_logic lab=normal}
C {lab_pin.sym} 80 1050 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1020 0 0 {name=l92 sig_type=std_logic lab=vss}
T {NOR pull-down} -40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 990 0 0 {name=l93 sig_type=std_logic lab=pick_a}
C {lab_pin.sym} 380 1020 0 1 {name=l94 sig_type=std_logic lab=other}
C {lab_pin.sym} 420 1050 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1020 0 0 {name=l96 sig_type=std_logic lab=vss}
T {NOR pull-down} 300 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1020 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 1050 0 0 {name=l97 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 720 1020 0 1 {name=l98 sig_type=std_logic lab=normal}
C {lab_pin.sym} 760 990 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1020 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {as M11} 640 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1020 0 0 {name=M16 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 1050 0 0 {name=l101 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1060 1020 0 1 {name=l102 sig_type=std_logic lab=force_sel}
C {lab_pin.sym} 1100 990 0 0 {name=l103 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 1100 1020 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {as M11} 980 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1020 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 990 0 0 {name=l105 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1400 1020 0 1 {name=l106 sig_type=std_logic lab=normal}
C {lab_pin.sym} 1440 1050 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1020 0 0 {name=l108 sig_type=std_logic lab=vss}
T {NOR pull-down} 1320 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1020 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 990 0 0 {name=l109 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1740 1020 0 1 {name=l110 sig_type=std_logic lab=force_sel}
C {lab_pin.sym} 1780 1050 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1020 0 0 {name=l112 sig_type=std_logic lab=vss}
T {NOR pull-down} 1660 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1260 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.155p ad=0.155p ps=1.62u pd=1.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 1230 0 0 {name=l113 sig_type=std_logic lab=forced}
C {lab_pin.sym} 40 1260 0 1 {name=l114 sig_type=std_logic lab=normal}
C {lab_pin.sym} 80 1290 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1260 0 0 {name=l116 sig_type=std_logic lab=vss}
T {holds the idle forcing emitters at vss} -40 1310 0 0 0.2 0.2 {}
