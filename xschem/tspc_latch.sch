v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
tspc_latch.sch: TSPC latch, polarity set by wiring
--------------------------------------------} 0 -160 0 0 0.4 0.4 {}
T {One cell gives every polarity by wiring:
N latch, transparent while ck high: ck_nmos=ck, ck_pmos=vss
P latch, transparent while ck low:  ck_nmos=vdd, ck_pmos=ck
Buffer, always transparent:         ck_nmos=vdd, ck_pmos=vss
Each stage is PMOS(in), PMOS(ck_pmos), out, NMOS(ck_nmos), NMOS(in);
the clock device tied on leaves the plain TSPC N or P stage.
The keeper MP6/MN6 holds q statically, so that dividers without reset
find a DC point; x stays dynamic for half a clock period.} 0 -60 0 0 0.25 0.25 {}
C {ipin.sym} 40 340 0 0 {name=p1 lab=d}
C {ipin.sym} 40 380 0 0 {name=p2 lab=ck_nmos}
C {ipin.sym} 40 420 0 0 {name=p3 lab=ck_pmos}
C {opin.sym} 40 460 0 0 {name=p4 lab=q}
C {opin.sym} 40 500 0 0 {name=p5 lab=qb}
C {iopin.sym} 40 540 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 580 0 0 {name=p7 lab=vss}
T {first stage} 300 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 340 0 0 {name=MP1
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
C {lab_pin.sym} 340 370 0 1 {name=l8 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 310 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 340 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 340 340 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {2x NMOS width, stacked pull-up} 430 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MP2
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
C {lab_pin.sym} 340 510 0 1 {name=l12 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 450 0 1 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 300 480 0 0 {name=l14 sig_type=std_logic lab=ck_pmos}
C {lab_pin.sym} 340 480 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {matches MP1} 430 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 620 0 0 {name=MN2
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
C {lab_pin.sym} 340 590 0 1 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 650 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 300 620 0 0 {name=l18 sig_type=std_logic lab=ck_nmos}
C {lab_pin.sym} 340 620 0 1 {name=l19 sig_type=std_logic lab=vss}
T {small: 625 MHz, low clock load} 430 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 760 0 0 {name=MN1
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
C {lab_pin.sym} 340 730 0 1 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 790 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 760 0 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 340 760 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches MN2} 430 740 0 0 0.2 0.2 {}
T {second stage} 740 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 340 0 0 {name=MP3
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
C {lab_pin.sym} 780 370 0 1 {name=l24 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 310 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 340 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 340 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {2x NMOS width, stacked pull-up} 870 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 480 0 0 {name=MP4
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
C {lab_pin.sym} 780 510 0 1 {name=l28 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 450 0 1 {name=l29 sig_type=std_logic lab=p2}
C {lab_pin.sym} 740 480 0 0 {name=l30 sig_type=std_logic lab=ck_pmos}
C {lab_pin.sym} 780 480 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {matches MP3} 870 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 620 0 0 {name=MN4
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
C {lab_pin.sym} 780 590 0 1 {name=l32 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 650 0 1 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 740 620 0 0 {name=l34 sig_type=std_logic lab=ck_nmos}
C {lab_pin.sym} 780 620 0 1 {name=l35 sig_type=std_logic lab=vss}
T {small: 625 MHz, low clock load} 870 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 760 0 0 {name=MN3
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
C {lab_pin.sym} 780 730 0 1 {name=l36 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 790 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 760 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 760 0 1 {name=l39 sig_type=std_logic lab=vss}
T {matches MN4} 870 740 0 0 0.2 0.2 {}
T {output inverter} 1180 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=MP5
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
C {lab_pin.sym} 1220 370 0 1 {name=l40 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 310 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 340 0 0 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 340 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {drives next cell or 40 fF of wire} 1310 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MN5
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
C {lab_pin.sym} 1220 450 0 1 {name=l44 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 510 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 480 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 480 0 1 {name=l47 sig_type=std_logic lab=vss}
T {half MP5 for equal edges} 1310 460 0 0 0.2 0.2 {}
T {keeper} 1180 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 680 0 0 {name=MP6
l=1e-06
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
C {lab_pin.sym} 1220 710 0 1 {name=l48 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 650 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 680 0 0 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 680 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {weak: stage 2 overrides it 20x} 1310 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=MN6
l=1e-06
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
C {lab_pin.sym} 1220 790 0 1 {name=l52 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 850 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 820 0 0 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 820 0 1 {name=l55 sig_type=std_logic lab=vss}
T {weak: stage 2 overrides it 20x} 1310 800 0 0 0.2 0.2 {}
T {estimated wire loads} 1620 240 0 0 0.3 0.3 {}
C {capa.sym} 1640 340 0 0 {name=C1
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1640 310 0 1 {name=l56 sig_type=std_logic lab=x}
C {lab_pin.sym} 1640 370 0 1 {name=l57 sig_type=std_logic lab=vss}
T {x: 5 um Metal1, estimated} 1700 320 0 0 0.2 0.2 {}
C {capa.sym} 1640 460 0 0 {name=C2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1640 430 0 1 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} 1640 490 0 1 {name=l59 sig_type=std_logic lab=vss}
T {q: 10 um Metal1, estimated} 1700 440 0 0 0.2 0.2 {}
C {capa.sym} 1640 580 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1640 550 0 1 {name=l60 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1640 610 0 1 {name=l61 sig_type=std_logic lab=vss}
T {qb: 10 um Metal1, estimated} 1700 560 0 0 0.2 0.2 {}
