v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
cml2cmos.sch: CML level L1 to 1.2 V CMOS
--------------------------------------------} 0 -160 0 0 0.4 0.4 {}
T {out = vdd while in_p > in_n; outb is its complement.
Followers and rppd dividers (ratio 0.56) move L1 into the vdd
domain; two mirrored NMOS pairs give the two outputs, and a
minimum keeper between the middle inverters pulls the two paths
together so that the duty cycle stays near 50 %.} 0 -80 0 0 0.25 0.25 {}
C {ipin.sym} 40 340 0 0 {name=p1 lab=in_p}
C {ipin.sym} 40 380 0 0 {name=p2 lab=in_n}
C {opin.sym} 40 420 0 0 {name=p3 lab=out}
C {opin.sym} 40 460 0 0 {name=p4 lab=outb}
C {ipin.sym} 40 500 0 0 {name=p5 lab=nbias}
C {iopin.sym} 40 540 0 0 {name=p6 lab=vcc}
C {iopin.sym} 40 580 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 620 0 0 {name=p8 lab=vss}
T {level shift} 300 240 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 320 340 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 340 310 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 340 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 340 370 0 1 {name=l11 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 340 340 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 emitter: 0.2 mA, Vce < 1.1 V} 430 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 700 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 340 670 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 700 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 340 730 0 1 {name=l15 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 340 700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches Q1} 430 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 460 0 0 {name=R1
w=5e-07
l=7e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 340 430 0 1 {name=l17 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 340 490 0 1 {name=l18 sig_type=std_logic lab=gate_p}
T {3.7 k: with R2 sets ratio 0.56} 400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 580 0 0 {name=R2
w=5e-07
l=9e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 340 550 0 1 {name=l19 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 340 610 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4.8 k: gate CM 0.78 to 0.99 V, all corners} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 820 0 0 {name=R3
w=5e-07
l=7e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 340 790 0 1 {name=l21 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 340 850 0 1 {name=l22 sig_type=std_logic lab=gate_n}
T {matches R1} 400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 940 0 0 {name=R4
w=5e-07
l=9e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 340 910 0 1 {name=l23 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 340 970 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches R2} 400 920 0 0 0.2 0.2 {}
T {pair for out} 800 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 340 0 0 {name=MP1
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 370 0 1 {name=l25 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} 840 310 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 340 0 0 {name=l27 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} 840 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {mirror, sized like the pair} 930 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 340 0 0 {name=MP2
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 370 0 1 {name=l29 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 1240 310 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 340 0 0 {name=l31 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} 1240 340 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matches MP1} 1330 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 480 0 0 {name=MN1
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 450 0 1 {name=l33 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} 840 510 0 1 {name=l34 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 800 480 0 0 {name=l35 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 840 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {switches fully on 0.14 V} 930 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 480 0 0 {name=MN2
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 450 0 1 {name=l37 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 1240 510 0 1 {name=l38 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1200 480 0 0 {name=l39 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1240 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matches MN1} 1330 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 620 0 0 {name=MN3
l=1e-06
w=1e-05
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.1e-12
ad=3.1e-12
ps=2.124e-05
pd=2.124e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1040 590 0 1 {name=l41 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1040 650 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 620 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 620 0 1 {name=l44 sig_type=std_logic lab=vss}
T {100 uA from nbias} 1130 600 0 0 0.2 0.2 {}
T {pair for outb} 800 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 860 0 0 {name=MP3
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 890 0 1 {name=l45 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 840 830 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 860 0 0 {name=l47 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 840 860 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matches MP1} 930 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 860 0 0 {name=MP4
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 890 0 1 {name=l49 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 1240 830 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 860 0 0 {name=l51 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1240 860 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches MP1} 1330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1000 0 0 {name=MN4
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 970 0 1 {name=l53 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 840 1030 0 1 {name=l54 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 800 1000 0 0 {name=l55 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 840 1000 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches MN1} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1000 0 0 {name=MN5
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 970 0 1 {name=l57 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 1240 1030 0 1 {name=l58 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1200 1000 0 0 {name=l59 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1240 1000 0 1 {name=l60 sig_type=std_logic lab=vss}
T {matches MN1} 1330 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1140 0 0 {name=MN6
l=1e-06
w=1e-05
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.1e-12
ad=3.1e-12
ps=2.124e-05
pd=2.124e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1040 1110 0 1 {name=l61 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1040 1170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1140 0 0 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 1140 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matches MN3} 1130 1120 0 0 0.2 0.2 {}
T {inverters and keeper} 1700 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 340 0 0 {name=MP5
l=1.3e-07
w=1e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.1e-13
ad=3.1e-13
ps=2.62e-06
pd=2.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 370 0 1 {name=l65 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 1740 310 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 340 0 0 {name=l67 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 1740 340 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {light load on stage_a} 1830 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 480 0 0 {name=MN7
l=1.3e-07
w=5e-07
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.55e-13
ad=1.55e-13
ps=1.62e-06
pd=1.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 450 0 1 {name=l69 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 1740 510 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l71 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 1740 480 0 1 {name=l72 sig_type=std_logic lab=vss}
T {half MP5} 1830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 340 0 0 {name=MP6
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 370 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 2140 310 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 340 0 0 {name=l75 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 2140 340 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {drives 20 fF in 60 ps} 2230 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 480 0 0 {name=MN8
l=1.3e-07
w=1e-06
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.1e-13
ad=3.1e-13
ps=2.62e-06
pd=2.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 450 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 2140 510 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 480 0 0 {name=l79 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 2140 480 0 1 {name=l80 sig_type=std_logic lab=vss}
T {half MP6} 2230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 860 0 0 {name=MP7
l=1.3e-07
w=1e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.1e-13
ad=3.1e-13
ps=2.62e-06
pd=2.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 890 0 1 {name=l81 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 1740 830 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 860 0 0 {name=l83 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 1740 860 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {matches MP5} 1830 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1000 0 0 {name=MN9
l=1.3e-07
w=5e-07
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.55e-13
ad=1.55e-13
ps=1.62e-06
pd=1.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 970 0 1 {name=l85 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 1740 1030 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1000 0 0 {name=l87 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 1740 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {matches MN7} 1830 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 860 0 0 {name=MP8
l=1.3e-07
w=2e-06
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.2e-13
ad=6.2e-13
ps=4.62e-06
pd=4.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 890 0 1 {name=l89 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2140 830 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 860 0 0 {name=l91 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 2140 860 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {matches MP6} 2230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1000 0 0 {name=MN10
l=1.3e-07
w=1e-06
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.1e-13
ad=3.1e-13
ps=2.62e-06
pd=2.62e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 970 0 1 {name=l93 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2140 1030 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1000 0 0 {name=l95 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 2140 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {matches MN8} 2230 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 620 0 0 {name=MP9
l=1.3e-07
w=1.5e-07
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.65e-14
ad=4.65e-14
ps=9.2e-07
pd=9.2e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 650 0 1 {name=l97 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 1740 590 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 620 0 0 {name=l99 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 1740 620 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {minimum: aligns, does not latch} 1830 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 720 0 0 {name=MN11
l=1.3e-07
w=1.5e-07
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.65e-14
ad=4.65e-14
ps=9.2e-07
pd=9.2e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1740 690 0 1 {name=l101 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 1740 750 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 720 0 0 {name=l103 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 1740 720 0 1 {name=l104 sig_type=std_logic lab=vss}
T {minimum keeper} 1830 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 620 0 0 {name=MP10
l=1.3e-07
w=1.5e-07
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.65e-14
ad=4.65e-14
ps=9.2e-07
pd=9.2e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 650 0 1 {name=l105 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 2140 590 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 620 0 0 {name=l107 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 2140 620 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {minimum keeper} 2230 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 720 0 0 {name=MN12
l=1.3e-07
w=1.5e-07
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.65e-14
ad=4.65e-14
ps=9.2e-07
pd=9.2e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 690 0 1 {name=l109 sig_type=std_logic lab=middle_a}
C {lab_pin.sym} 2140 750 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 720 0 0 {name=l111 sig_type=std_logic lab=middle_b}
C {lab_pin.sym} 2140 720 0 1 {name=l112 sig_type=std_logic lab=vss}
T {minimum keeper} 2230 700 0 0 0.2 0.2 {}
T {estimated wire loads} 2600 240 0 0 0.3 0.3 {}
C {capa.sym} 2620 340 0 0 {name=C1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 310 0 1 {name=l113 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2620 370 0 1 {name=l114 sig_type=std_logic lab=vss}
T {gate_p: 20 um Metal2, estimated} 2680 320 0 0 0.2 0.2 {}
C {capa.sym} 2620 460 0 0 {name=C2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 430 0 1 {name=l115 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2620 490 0 1 {name=l116 sig_type=std_logic lab=vss}
T {gate_n: 20 um Metal2, estimated} 2680 440 0 0 0.2 0.2 {}
C {capa.sym} 2620 580 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 550 0 1 {name=l117 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 2620 610 0 1 {name=l118 sig_type=std_logic lab=vss}
T {stage_a: 10 um Metal1, estimated} 2680 560 0 0 0.2 0.2 {}
C {capa.sym} 2620 700 0 0 {name=C4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 670 0 1 {name=l119 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 2620 730 0 1 {name=l120 sig_type=std_logic lab=vss}
T {stage_b: 10 um Metal1, estimated} 2680 680 0 0 0.2 0.2 {}
C {capa.sym} 2620 820 0 0 {name=C5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 790 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 850 0 1 {name=l122 sig_type=std_logic lab=vss}
T {out: 20 um Metal2, estimated} 2680 800 0 0 0.2 0.2 {}
C {capa.sym} 2620 940 0 0 {name=C6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 910 0 1 {name=l123 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2620 970 0 1 {name=l124 sig_type=std_logic lab=vss}
T {outb: 20 um Metal2, estimated} 2680 920 0 0 0.2 0.2 {}
