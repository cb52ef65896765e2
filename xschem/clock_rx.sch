v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clock_rx: terminated 5 GHz clock input and CML buffer
------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
T {Pins at vcc - 0.2 V, 800 mVppd; clk_p/clk_n at L2, 600 mVppd.
The rppd between each pair and its tail drops about 0.8 V so that the
lv tail keeps Vds within 0.3 to 1 V from slow_cold to fast.} -400 -780 0 0 0.25 0.25 {}
C {ipin.sym} -350 -560 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -350 -520 0 0 {name=p2 lab=ck_n}
C {opin.sym} -350 -480 0 0 {name=p3 lab=clk_p}
C {opin.sym} -350 -440 0 0 {name=p4 lab=clk_n}
C {ipin.sym} -350 -400 0 0 {name=p5 lab=nbias}
C {iopin.sym} -350 -360 0 0 {name=p6 lab=vcc}
C {iopin.sym} -350 -320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 model=rppd spiceprefix=X w=10e-6 l=1.65e-6 m=1 b=0 body=vss}
C {lab_pin.sym} -100 -330 0 0 {name=l8 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} -100 -270 0 0 {name=l9 sig_type=std_logic lab=tap}
T {50 ohm, w=10u
for 4 mA peak} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -150 0 0 {name=R2 model=rppd spiceprefix=X w=10e-6 l=1.65e-6 m=1 b=0 body=vss}
C {lab_pin.sym} -100 -180 0 0 {name=l10 sig_type=std_logic lab=tap}
C {lab_pin.sym} -100 -120 0 0 {name=l11 sig_type=std_logic lab=ck_n}
T {matches R1} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l12 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 -120 0 0 {name=l13 sig_type=std_logic lab=vss}
T {150 fF: common-mode
return of the tap} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -520 0 0 {name=R3 model=rppd spiceprefix=X w=4e-6 l=2.8e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 200 -550 0 0 {name=l14 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 200 -490 0 0 {name=l15 sig_type=std_logic lab=first_n}
T {200 ohm: 280 mV
at 1.4 mA} 260 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -520 0 0 {name=R4 model=rppd spiceprefix=X w=4e-6 l=2.8e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 500 -550 0 0 {name=l16 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 -490 0 0 {name=l17 sig_type=std_logic lab=first_p}
T {matches R3} 560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 -350 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 200 -380 0 0 {name=l18 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 160 -350 0 0 {name=l19 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 200 -320 0 0 {name=l20 sig_type=std_logic lab=first_emitter}
C {lab_pin.sym} 200 -350 0 0 {name=l21 sig_type=std_logic lab=vss}
T {Nx=2: 0.7 mA
a finger switched} 240 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -350 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 500 -380 0 0 {name=l22 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 460 -350 0 0 {name=l23 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 500 -320 0 0 {name=l24 sig_type=std_logic lab=first_emitter}
C {lab_pin.sym} 500 -350 0 0 {name=l25 sig_type=std_logic lab=vss}
T {matches Q1} 540 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -220 0 0 {name=R5 model=rppd spiceprefix=X w=2e-6 l=3.85e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 340 -250 0 0 {name=l26 sig_type=std_logic lab=first_emitter}
C {lab_pin.sym} 340 -190 0 0 {name=l27 sig_type=std_logic lab=first_sink}
T {530 ohm: 0.75 V drop
at 1.4 mA} 400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=110u l=1u ng=10 m=1 as=3.41e-11 ad=3.41e-11 ps=0.0002262 pd=0.0002262
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -110 0 0 {name=l28 sig_type=std_logic lab=first_sink}
C {lab_pin.sym} 300 -80 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 -50 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -80 0 0 {name=l31 sig_type=std_logic lab=vss}
T {1.4 mA: 12.5 uA/um
at Vds 0.6 V} 390 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -520 0 0 {name=R6 model=rppd spiceprefix=X w=4e-6 l=2.05e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 800 -550 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 -490 0 0 {name=l33 sig_type=std_logic lab=second_n}
T {150 ohm: 290 mV
at 1.9 mA} 860 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -520 0 0 {name=R7 model=rppd spiceprefix=X w=4e-6 l=2.05e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1100 -550 0 0 {name=l34 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1100 -490 0 0 {name=l35 sig_type=std_logic lab=second_p}
T {matches R6} 1160 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 -350 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 800 -380 0 0 {name=l36 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 760 -350 0 0 {name=l37 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 800 -320 0 0 {name=l38 sig_type=std_logic lab=second_emitter}
C {lab_pin.sym} 800 -350 0 0 {name=l39 sig_type=std_logic lab=vss}
T {Nx=2: 0.95 mA
a finger switched} 840 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 -350 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1100 -380 0 0 {name=l40 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 1060 -350 0 0 {name=l41 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1100 -320 0 0 {name=l42 sig_type=std_logic lab=second_emitter}
C {lab_pin.sym} 1100 -350 0 0 {name=l43 sig_type=std_logic lab=vss}
T {matches Q3} 1140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 -220 0 0 {name=R8 model=rppd spiceprefix=X w=4e-6 l=5.9e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 940 -250 0 0 {name=l44 sig_type=std_logic lab=second_emitter}
C {lab_pin.sym} 940 -190 0 0 {name=l45 sig_type=std_logic lab=second_sink}
T {400 ohm: 0.75 V drop
at 1.9 mA} 1000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -80 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=150u l=1u ng=10 m=1 as=4.65e-11 ad=4.65e-11 ps=0.0003062 pd=0.0003062
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -110 0 0 {name=l46 sig_type=std_logic lab=second_sink}
C {lab_pin.sym} 900 -80 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 -50 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -80 0 0 {name=l49 sig_type=std_logic lab=vss}
T {1.9 mA: 12.5 uA/um
at Vds 0.6 V} 990 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -450 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1420 -480 0 0 {name=l50 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1380 -450 0 0 {name=l51 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 1420 -420 0 0 {name=l52 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1420 -450 0 0 {name=l53 sig_type=std_logic lab=vss}
T {Nx=2 at 1.5 mA:
drives 10 clock pairs
and 50 fF of wire} 1460 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -450 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 -480 0 0 {name=l54 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 -450 0 0 {name=l55 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 1620 -420 0 0 {name=l56 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1620 -450 0 0 {name=l57 sig_type=std_logic lab=vss}
T {matches Q5} 1660 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=R9 model=rppd spiceprefix=X w=2e-6 l=7.45e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1500 -330 0 0 {name=l58 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1500 -270 0 0 {name=l59 sig_type=std_logic lab=vss}
T {1 kohm: 1.5 mA
at 1.5 V} 1560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -300 0 0 {name=R10 model=rppd spiceprefix=X w=2e-6 l=7.45e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1700 -330 0 0 {name=l60 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1700 -270 0 0 {name=l61 sig_type=std_logic lab=vss}
T {matches R9} 1760 -260 0 0 0.2 0.2 {}
C {capa.sym} 1850 -100 0 0 {name=C2 m=1 value=4f}
C {lab_pin.sym} 1850 -130 0 0 {name=l62 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1850 -70 0 0 {name=l63 sig_type=std_logic lab=vss}
T {first_p: 25 um Metal2, estimated} 1870 -60 0 0 0.2 0.2 {}
C {capa.sym} 2050 -100 0 0 {name=C3 m=1 value=4f}
C {lab_pin.sym} 2050 -130 0 0 {name=l64 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 2050 -70 0 0 {name=l65 sig_type=std_logic lab=vss}
T {first_n: 25 um Metal2, estimated} 2070 -60 0 0 0.2 0.2 {}
C {capa.sym} 2250 -100 0 0 {name=C4 m=1 value=4f}
C {lab_pin.sym} 2250 -130 0 0 {name=l66 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 2250 -70 0 0 {name=l67 sig_type=std_logic lab=vss}
T {second_p: 25 um Metal2, estimated} 2270 -60 0 0 0.2 0.2 {}
C {capa.sym} 2450 -100 0 0 {name=C5 m=1 value=4f}
C {lab_pin.sym} 2450 -130 0 0 {name=l68 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 2450 -70 0 0 {name=l69 sig_type=std_logic lab=vss}
T {second_n: 25 um Metal2, estimated} 2470 -60 0 0 0.2 0.2 {}
