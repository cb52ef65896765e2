v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_div_master: divider master latch, no output followers
------------------------------------------------------------} -400 -820 0 0 0.4 0.4 {}
T {Transparent while ck_p > ck_n, holds while ck_p < ck_n.
d and q at L1 (vcc high, 250 mV swing), ck at L2.
cml_latch without its followers: q drives only the slave's data pair.
div_reset pulls q_p about 0.9 V below vcc at fast while the latch holds,
which would put a follower's Vce well over npn13G2's 1.4 V.} -400 -700 0 0 0.25 0.25 {}
C {ipin.sym} -350 -560 0 0 {name=p1 lab=d_p}
C {ipin.sym} -350 -520 0 0 {name=p2 lab=d_n}
C {ipin.sym} -350 -480 0 0 {name=p3 lab=ck_p}
C {ipin.sym} -350 -440 0 0 {name=p4 lab=ck_n}
C {opin.sym} -350 -400 0 0 {name=p5 lab=q_p}
C {opin.sym} -350 -360 0 0 {name=p6 lab=q_n}
C {ipin.sym} -350 -240 0 0 {name=p9 lab=nbias}
C {iopin.sym} -350 -200 0 0 {name=p10 lab=vcc}
C {iopin.sym} -350 -160 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 150 -520 0 0 {name=R1 model=rppd spiceprefix=X w=2e-6 l=2.8e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 150 -550 0 0 {name=l12 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 150 -490 0 0 {name=l13 sig_type=std_logic lab=q_n}
T {400 ohm: 250 mV swing at the
0.62 mA tail; w=2u for the current} 210 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 -520 0 0 {name=R2 model=rppd spiceprefix=X w=2e-6 l=2.8e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 650 -550 0 0 {name=l14 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 650 -490 0 0 {name=l15 sig_type=std_logic lab=q_p}
T {matches R1} 710 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -350 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -380 0 0 {name=l16 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 80 -350 0 0 {name=l17 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 120 -320 0 0 {name=l18 sig_type=std_logic lab=track}
C {lab_pin.sym} 120 -350 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Nx=1: near peak fT
at 0.6 mA} 160 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -350 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -380 0 0 {name=l20 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 280 -350 0 0 {name=l21 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 320 -320 0 0 {name=l22 sig_type=std_logic lab=track}
C {lab_pin.sym} 320 -350 0 0 {name=l23 sig_type=std_logic lab=vss}
T {matches Q1} 360 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -350 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -380 0 0 {name=l24 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 480 -350 0 0 {name=l25 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 520 -320 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 -350 0 0 {name=l27 sig_type=std_logic lab=vss}
T {hold pair, Nx=1: least
capacitance on q} 560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -350 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -380 0 0 {name=l28 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 680 -350 0 0 {name=l29 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 720 -320 0 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 -350 0 0 {name=l31 sig_type=std_logic lab=vss}
T {matches Q3} 760 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l32 sig_type=std_logic lab=track}
C {lab_pin.sym} 180 -200 0 0 {name=l33 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 220 -170 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {clock pair, Nx=1: light
load on the clock tree} 260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 -200 0 0 {name=l37 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 620 -170 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {matches Q5} 660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=50u l=1u ng=5 m=1 as=1.55e-11 ad=1.55e-11 ps=0.0001031 pd=0.0001031
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -80 0 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -50 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 -20 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -50 0 0 {name=l43 sig_type=std_logic lab=vss}
T {0.6 mA at 11 uA/um (Vds 0.7 V); l=1u as the
bias diode; Vds >= 0.35 V at slow_cold} 470 -30 0 0 0.2 0.2 {}
C {capa.sym} 1350 -100 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} 1350 -130 0 0 {name=l56 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1350 -70 0 0 {name=l57 sig_type=std_logic lab=vss}
T {q_p: 25 um Metal2, estimated} 1370 -60 0 0 0.2 0.2 {}
C {capa.sym} 1550 -100 0 0 {name=C2 m=1 value=4f}
C {lab_pin.sym} 1550 -130 0 0 {name=l58 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1550 -70 0 0 {name=l59 sig_type=std_logic lab=vss}
T {q_n: 25 um Metal2, estimated} 1570 -60 0 0 0.2 0.2 {}
C {capa.sym} 1750 -100 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1750 -130 0 0 {name=l60 sig_type=std_logic lab=track}
C {lab_pin.sym} 1750 -70 0 0 {name=l61 sig_type=std_logic lab=vss}
T {track: 10 um Metal1, estimated} 1770 -60 0 0 0.2 0.2 {}
C {capa.sym} 1950 -100 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 1950 -130 0 0 {name=l62 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1950 -70 0 0 {name=l63 sig_type=std_logic lab=vss}
T {hold: 10 um Metal1, estimated} 1970 -60 0 0 0.2 0.2 {}
C {capa.sym} 2150 -100 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 2150 -130 0 0 {name=l64 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2150 -70 0 0 {name=l65 sig_type=std_logic lab=vss}
T {tail: 15 um Metal1, estimated} 2170 -60 0 0 0.2 0.2 {}
