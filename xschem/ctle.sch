v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
ctle.sch: one-stage CTLE, 4-bit steered boost
------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -900 -260 0 0 {name=p2 lab=in_n}
C {ipin.sym} -900 -220 0 0 {name=p3 lab=boost0}
C {ipin.sym} -900 -180 0 0 {name=p4 lab=boost1}
C {ipin.sym} -900 -140 0 0 {name=p5 lab=boost2}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=boost3}
C {opin.sym} -900 -60 0 0 {name=p7 lab=out_p}
C {opin.sym} -900 -20 0 0 {name=p8 lab=out_n}
C {ipin.sym} -900 20 0 0 {name=p9 lab=nbias}
C {iopin.sym} -900 60 0 0 {name=p10 lab=vcc}
C {iopin.sym} -900 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -900 140 0 0 {name=p12 lab=vss}
T {LOADS, REFERENCES} -600 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -600 -300 0 0 {name=RLP w=1e-05 l=1.65e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -330 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -600 -270 0 0 {name=l14 sig_type=std_logic lab=out_p}
T {50 ohm: 6.2 mA of tails sets the output CM at vcc-0.155 V; 10 um wide for 3 mA} -550 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -600 -150 0 0 {name=RLN w=1e-05 l=1.65e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -180 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -600 -120 0 0 {name=l16 sig_type=std_logic lab=out_n}
T {50 ohm, same as RLP} -550 -170 0 0 0.18 0.18 {}
C {capa.sym} -600 0 0 0 {name=CWOP value=10f m=1}
C {lab_pin.sym} -600 -30 0 0 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -600 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated: 80 um Metal2 output bus across the slices} -550 -20 0 0 0.18 0.18 {}
C {capa.sym} -600 150 0 0 {name=CWON value=10f m=1}
C {lab_pin.sym} -600 120 0 0 {name=l19 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -600 180 0 0 {name=l20 sig_type=std_logic lab=vss}
T {estimated: 80 um Metal2 output bus across the slices} -550 130 0 0 0.18 0.18 {}
C {capa.sym} -600 300 0 0 {name=CWIP value=10f m=1}
C {lab_pin.sym} -600 270 0 0 {name=l21 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -600 330 0 0 {name=l22 sig_type=std_logic lab=vss}
T {estimated: 80 um Metal3 input bus to the 8 bases} -550 280 0 0 0.18 0.18 {}
C {capa.sym} -600 450 0 0 {name=CWIN value=10f m=1}
C {lab_pin.sym} -600 420 0 0 {name=l23 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -600 480 0 0 {name=l24 sig_type=std_logic lab=vss}
T {estimated: 80 um Metal3 input bus to the 8 bases} -550 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 650 0 0 {name=MREF w=1e-05 l=1e-06 ng=2 m=1 as=3.1e-12 ad=3.1e-12 ps=2.124e-05 pd=2.124e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 620 0 0 {name=l25 sig_type=std_logic lab=pref}
C {lab_pin.sym} -620 650 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -580 680 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 650 0 0 {name=l28 sig_type=std_logic lab=vss}
T {copy of the bias diode, 100 uA} -550 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 800 0 0 {name=MPREF w=2e-05 l=1e-06 ng=2 m=1 as=6.2e-12 ad=6.2e-12 ps=4.124e-05 pd=4.124e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 770 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 800 0 0 {name=l30 sig_type=std_logic lab=pref}
C {lab_pin.sym} -580 830 0 0 {name=l31 sig_type=std_logic lab=pref}
C {lab_pin.sym} -580 800 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS diode, 5 uA/um keeps Vsg low at vdd 1.14 V} -550 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -600 950 0 0 {name=RCT w=5e-07 l=3.87e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 920 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -600 980 0 0 {name=l34 sig_type=std_logic lab=vcas}
T {20 kohm: with RCB, vcas = 0.6 vcc at 50 uA} -550 930 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -600 1100 0 0 {name=RCB w=5e-07 l=5.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 1070 0 0 {name=l35 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -600 1130 0 0 {name=l36 sig_type=std_logic lab=vss}
T {30 kohm, lower leg of the vcas divider} -550 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -600 1250 0 0 {name=CCAS model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} -600 1220 0 0 {name=l37 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -600 1280 0 0 {name=l38 sig_type=std_logic lab=vss}
T {10x10 um, 150 fF holds vcas against tail common-mode kicks} -550 1230 0 0 0.18 0.18 {}
T {SLICE 0, WEIGHT 1, 0.4 mA} 300 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=QFP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -330 0 0 {name=l39 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 -300 0 0 {name=l40 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 -270 0 0 {name=l41 sig_type=std_logic lab=efp0}
C {lab_pin.sym} 420 -300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {flat pair; Nx=1: 0.2 mA an emitter, fT over 100 GHz} 450 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1100 -300 0 0 {name=QFN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -330 0 0 {name=l43 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1080 -300 0 0 {name=l44 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1120 -270 0 0 {name=l45 sig_type=std_logic lab=efn0}
C {lab_pin.sym} 1120 -300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {flat pair, Nx=1 as QFP0} 1150 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 -150 0 0 {name=RFP0 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -180 0 0 {name=l47 sig_type=std_logic lab=efp0}
C {lab_pin.sym} 420 -120 0 0 {name=l48 sig_type=std_logic lab=cf0}
T {emitter leg 845 ohm (unit 845 ohm, m=1): I*R alike in every slice} 470 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1120 -150 0 0 {name=RFN0 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -180 0 0 {name=l49 sig_type=std_logic lab=efn0}
C {lab_pin.sym} 1120 -120 0 0 {name=l50 sig_type=std_logic lab=cf0}
T {m=1, matches RFP0} 1170 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MCF0 w=4e-05 l=4.5e-07 ng=4 m=1 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l51 sig_type=std_logic lab=cf0}
C {lab_pin.sym} 380 0 0 0 {name=l52 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 30 0 0 {name=l53 sig_type=std_logic lab=tf0}
C {lab_pin.sym} 420 0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {hv cascode, 10 uA/um: holds the lv tail under 1.32 V while this pair is idle} 450 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MTF0 w=4e-05 l=1e-06 ng=4 m=1 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 120 0 0 {name=l55 sig_type=std_logic lab=tf0}
C {lab_pin.sym} 380 150 0 0 {name=l56 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 420 180 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l58 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDF0, 10 uA/um; Vds 0.38 V at slow_cold} 450 130 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 400 350 0 0 {name=QPP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 320 0 0 {name=l59 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 350 0 0 {name=l60 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 380 0 0 {name=l61 sig_type=std_logic lab=epp0}
C {lab_pin.sym} 420 350 0 0 {name=l62 sig_type=std_logic lab=vss}
T {peaked pair, Nx=1 as the flat pair} 450 330 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1100 350 0 0 {name=QPN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 320 0 0 {name=l63 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1080 350 0 0 {name=l64 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1120 380 0 0 {name=l65 sig_type=std_logic lab=epn0}
C {lab_pin.sym} 1120 350 0 0 {name=l66 sig_type=std_logic lab=vss}
T {peaked pair, Nx=1 as QPP0} 1150 330 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 500 0 0 {name=RPP0 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 470 0 0 {name=l67 sig_type=std_logic lab=epp0}
C {lab_pin.sym} 420 530 0 0 {name=l68 sig_type=std_logic lab=cp0}
T {emitter leg as RFP0: same DC gain whichever pair is on} 470 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1120 500 0 0 {name=RPN0 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 470 0 0 {name=l69 sig_type=std_logic lab=epn0}
C {lab_pin.sym} 1120 530 0 0 {name=l70 sig_type=std_logic lab=cp0}
T {m=1, matches RPP0} 1170 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 770 420 0 0 {name=CP0 model=cap_cmim w=5.6e-06 l=5.6e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 770 390 0 0 {name=l71 sig_type=std_logic lab=epp0}
C {lab_pin.sym} 770 450 0 0 {name=l72 sig_type=std_logic lab=epn0}
T {47 fF (m=1): zero at 2.0 GHz} 820 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 650 0 0 {name=MCP0 w=4e-05 l=4.5e-07 ng=4 m=1 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 620 0 0 {name=l73 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 380 650 0 0 {name=l74 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 680 0 0 {name=l75 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 420 650 0 0 {name=l76 sig_type=std_logic lab=vss}
T {hv cascode, as MCF} 450 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MTP0 w=4e-05 l=1e-06 ng=4 m=1 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 770 0 0 {name=l77 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 380 800 0 0 {name=l78 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 420 830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDP0} 450 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MDF0 w=5e-06 l=1e-06 ng=1 m=1 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 120 0 0 {name=l81 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 1080 150 0 0 {name=l82 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 1120 180 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 150 0 0 {name=l84 sig_type=std_logic lab=vss}
T {flat tail's mirror diode, 45 uA a unit at 9 uA/um} 1150 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MDP0 w=5e-06 l=1e-06 ng=1 m=1 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 770 0 0 {name=l85 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1080 800 0 0 {name=l86 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1120 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {peaked tail's mirror diode, as MDF0} 1150 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MSRC0 w=9e-06 l=1e-06 ng=1 m=1 as=2.79e-12 ad=2.79e-12 ps=1.862e-05 pd=1.862e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l90 sig_type=std_logic lab=pref}
C {lab_pin.sym} 420 1030 0 0 {name=l91 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 420 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {steered reference, 45 uA: 9/20 of MPREF, m=1} 450 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1150 0 0 {name=MSF0 w=4e-06 l=1.3e-07 ng=1 m=1 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1120 0 0 {name=l93 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 280 1150 0 0 {name=l94 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 320 1180 0 0 {name=l95 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 320 1150 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {to the flat diode while the bit is 0; 4 um keeps its drop under 20 mV} 350 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1150 0 0 {name=MSP0 w=4e-06 l=1.3e-07 ng=1 m=1 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1120 0 0 {name=l97 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 680 1150 0 0 {name=l98 sig_type=std_logic lab=boostb0}
C {lab_pin.sym} 720 1180 0 0 {name=l99 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 720 1150 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {to the peaked diode while the bit is 1; 4 um as MSF} 750 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MOF0 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 970 0 0 {name=l101 sig_type=std_logic lab=gf0}
C {lab_pin.sym} 1080 1000 0 0 {name=l102 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 1120 1030 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
T {holds the idle flat tail off; minimum size, static} 1150 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1150 0 0 {name=MOP0 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1120 0 0 {name=l105 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1080 1150 0 0 {name=l106 sig_type=std_logic lab=boostb0}
C {lab_pin.sym} 1120 1180 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1150 0 0 {name=l108 sig_type=std_logic lab=vss}
T {holds the idle peaked tail off; minimum size, static} 1150 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MIP0 w=1e-06 l=1.3e-07 ng=1 m=1 as=3.1e-13 ad=3.1e-13 ps=2.62e-06 pd=2.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1270 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1300 0 0 {name=l110 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 1120 1330 0 0 {name=l111 sig_type=std_logic lab=boostb0}
C {lab_pin.sym} 1120 1300 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {bit inverter, near minimum, static} 1150 1280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1450 0 0 {name=MIN0 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1420 0 0 {name=l113 sig_type=std_logic lab=boostb0}
C {lab_pin.sym} 1080 1450 0 0 {name=l114 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 1120 1480 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1450 0 0 {name=l116 sig_type=std_logic lab=vss}
T {bit inverter, near minimum, static} 1150 1430 0 0 0.18 0.18 {}
T {SLICE 1, WEIGHT 2, 0.8 mA} 1800 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1900 -300 0 0 {name=QFP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -330 0 0 {name=l117 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1880 -300 0 0 {name=l118 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1920 -270 0 0 {name=l119 sig_type=std_logic lab=efp1}
C {lab_pin.sym} 1920 -300 0 0 {name=l120 sig_type=std_logic lab=vss}
T {flat pair; Nx=1: 0.4 mA an emitter, fT over 100 GHz} 1950 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 2600 -300 0 0 {name=QFN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -330 0 0 {name=l121 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2580 -300 0 0 {name=l122 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2620 -270 0 0 {name=l123 sig_type=std_logic lab=efn1}
C {lab_pin.sym} 2620 -300 0 0 {name=l124 sig_type=std_logic lab=vss}
T {flat pair, Nx=1 as QFP1} 2650 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1920 -150 0 0 {name=RFP1 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1920 -180 0 0 {name=l125 sig_type=std_logic lab=efp1}
C {lab_pin.sym} 1920 -120 0 0 {name=l126 sig_type=std_logic lab=cf1}
T {emitter leg 423 ohm (unit 845 ohm, m=2): I*R alike in every slice} 1970 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2620 -150 0 0 {name=RFN1 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2620 -180 0 0 {name=l127 sig_type=std_logic lab=efn1}
C {lab_pin.sym} 2620 -120 0 0 {name=l128 sig_type=std_logic lab=cf1}
T {m=2, matches RFP1} 2670 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=MCF1 w=4e-05 l=4.5e-07 ng=4 m=2 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -30 0 0 {name=l129 sig_type=std_logic lab=cf1}
C {lab_pin.sym} 1880 0 0 0 {name=l130 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1920 30 0 0 {name=l131 sig_type=std_logic lab=tf1}
C {lab_pin.sym} 1920 0 0 0 {name=l132 sig_type=std_logic lab=vss}
T {hv cascode, 10 uA/um: holds the lv tail under 1.32 V while this pair is idle} 1950 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=MTF1 w=4e-05 l=1e-06 ng=4 m=2 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 120 0 0 {name=l133 sig_type=std_logic lab=tf1}
C {lab_pin.sym} 1880 150 0 0 {name=l134 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 1920 180 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 150 0 0 {name=l136 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDF1, 10 uA/um; Vds 0.38 V at slow_cold} 1950 130 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1900 350 0 0 {name=QPP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 320 0 0 {name=l137 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1880 350 0 0 {name=l138 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1920 380 0 0 {name=l139 sig_type=std_logic lab=epp1}
C {lab_pin.sym} 1920 350 0 0 {name=l140 sig_type=std_logic lab=vss}
T {peaked pair, Nx=1 as the flat pair} 1950 330 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 2600 350 0 0 {name=QPN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 320 0 0 {name=l141 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2580 350 0 0 {name=l142 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2620 380 0 0 {name=l143 sig_type=std_logic lab=epn1}
C {lab_pin.sym} 2620 350 0 0 {name=l144 sig_type=std_logic lab=vss}
T {peaked pair, Nx=1 as QPP1} 2650 330 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1920 500 0 0 {name=RPP1 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1920 470 0 0 {name=l145 sig_type=std_logic lab=epp1}
C {lab_pin.sym} 1920 530 0 0 {name=l146 sig_type=std_logic lab=cp1}
T {emitter leg as RFP1: same DC gain whichever pair is on} 1970 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2620 500 0 0 {name=RPN1 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2620 470 0 0 {name=l147 sig_type=std_logic lab=epn1}
C {lab_pin.sym} 2620 530 0 0 {name=l148 sig_type=std_logic lab=cp1}
T {m=2, matches RPP1} 2670 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2270 420 0 0 {name=CP1 model=cap_cmim w=5.6e-06 l=5.6e-06 m=2 spiceprefix=X}
C {lab_pin.sym} 2270 390 0 0 {name=l149 sig_type=std_logic lab=epp1}
C {lab_pin.sym} 2270 450 0 0 {name=l150 sig_type=std_logic lab=epn1}
T {94 fF (m=2): zero at 2.0 GHz} 2320 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 650 0 0 {name=MCP1 w=4e-05 l=4.5e-07 ng=4 m=2 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 620 0 0 {name=l151 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 1880 650 0 0 {name=l152 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1920 680 0 0 {name=l153 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1920 650 0 0 {name=l154 sig_type=std_logic lab=vss}
T {hv cascode, as MCF} 1950 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MTP1 w=4e-05 l=1e-06 ng=4 m=2 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 770 0 0 {name=l155 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1880 800 0 0 {name=l156 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1920 830 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 800 0 0 {name=l158 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDP1} 1950 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MDF1 w=5e-06 l=1e-06 ng=1 m=2 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 120 0 0 {name=l159 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 2580 150 0 0 {name=l160 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 2620 180 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 150 0 0 {name=l162 sig_type=std_logic lab=vss}
T {flat tail's mirror diode, 45 uA a unit at 9 uA/um} 2650 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MDP1 w=5e-06 l=1e-06 ng=1 m=2 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 770 0 0 {name=l163 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2580 800 0 0 {name=l164 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2620 830 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 800 0 0 {name=l166 sig_type=std_logic lab=vss}
T {peaked tail's mirror diode, as MDF1} 2650 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1000 0 0 {name=MSRC1 w=9e-06 l=1e-06 ng=1 m=2 as=2.79e-12 ad=2.79e-12 ps=1.862e-05 pd=1.862e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 970 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1000 0 0 {name=l168 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1920 1030 0 0 {name=l169 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1920 1000 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {steered reference, 90 uA: 9/20 of MPREF, m=2} 1950 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1150 0 0 {name=MSF1 w=4e-06 l=1.3e-07 ng=1 m=2 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1120 0 0 {name=l171 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1780 1150 0 0 {name=l172 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 1820 1180 0 0 {name=l173 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 1820 1150 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {to the flat diode while the bit is 0; 4 um keeps its drop under 20 mV} 1850 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1150 0 0 {name=MSP1 w=4e-06 l=1.3e-07 ng=1 m=2 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1120 0 0 {name=l175 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 2180 1150 0 0 {name=l176 sig_type=std_logic lab=boostb1}
C {lab_pin.sym} 2220 1180 0 0 {name=l177 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2220 1150 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {to the peaked diode while the bit is 1; 4 um as MSF} 2250 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=MOF1 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 970 0 0 {name=l179 sig_type=std_logic lab=gf1}
C {lab_pin.sym} 2580 1000 0 0 {name=l180 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 2620 1030 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1000 0 0 {name=l182 sig_type=std_logic lab=vss}
T {holds the idle flat tail off; minimum size, static} 2650 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1150 0 0 {name=MOP1 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1120 0 0 {name=l183 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2580 1150 0 0 {name=l184 sig_type=std_logic lab=boostb1}
C {lab_pin.sym} 2620 1180 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1150 0 0 {name=l186 sig_type=std_logic lab=vss}
T {holds the idle peaked tail off; minimum size, static} 2650 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=MIP1 w=1e-06 l=1.3e-07 ng=1 m=1 as=3.1e-13 ad=3.1e-13 ps=2.62e-06 pd=2.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1270 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1300 0 0 {name=l188 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 2620 1330 0 0 {name=l189 sig_type=std_logic lab=boostb1}
C {lab_pin.sym} 2620 1300 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {bit inverter, near minimum, static} 2650 1280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1450 0 0 {name=MIN1 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1420 0 0 {name=l191 sig_type=std_logic lab=boostb1}
C {lab_pin.sym} 2580 1450 0 0 {name=l192 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 2620 1480 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1450 0 0 {name=l194 sig_type=std_logic lab=vss}
T {bit inverter, near minimum, static} 2650 1430 0 0 0.18 0.18 {}
T {SLICE 2, WEIGHT 4, 1.6 mA} 3300 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3400 -300 0 0 {name=QFP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -330 0 0 {name=l195 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3380 -300 0 0 {name=l196 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3420 -270 0 0 {name=l197 sig_type=std_logic lab=efp2}
C {lab_pin.sym} 3420 -300 0 0 {name=l198 sig_type=std_logic lab=vss}
T {flat pair; Nx=1: 0.8 mA an emitter, fT over 100 GHz} 3450 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 4100 -300 0 0 {name=QFN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4120 -330 0 0 {name=l199 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4080 -300 0 0 {name=l200 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 4120 -270 0 0 {name=l201 sig_type=std_logic lab=efn2}
C {lab_pin.sym} 4120 -300 0 0 {name=l202 sig_type=std_logic lab=vss}
T {flat pair, Nx=1 as QFP2} 4150 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3420 -150 0 0 {name=RFP2 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3420 -180 0 0 {name=l203 sig_type=std_logic lab=efp2}
C {lab_pin.sym} 3420 -120 0 0 {name=l204 sig_type=std_logic lab=cf2}
T {emitter leg 211 ohm (unit 845 ohm, m=4): I*R alike in every slice} 3470 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4120 -150 0 0 {name=RFN2 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 4120 -180 0 0 {name=l205 sig_type=std_logic lab=efn2}
C {lab_pin.sym} 4120 -120 0 0 {name=l206 sig_type=std_logic lab=cf2}
T {m=4, matches RFP2} 4170 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 0 0 0 {name=MCF2 w=4e-05 l=4.5e-07 ng=4 m=4 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -30 0 0 {name=l207 sig_type=std_logic lab=cf2}
C {lab_pin.sym} 3380 0 0 0 {name=l208 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3420 30 0 0 {name=l209 sig_type=std_logic lab=tf2}
C {lab_pin.sym} 3420 0 0 0 {name=l210 sig_type=std_logic lab=vss}
T {hv cascode, 10 uA/um: holds the lv tail under 1.32 V while this pair is idle} 3450 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 150 0 0 {name=MTF2 w=4e-05 l=1e-06 ng=4 m=4 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 120 0 0 {name=l211 sig_type=std_logic lab=tf2}
C {lab_pin.sym} 3380 150 0 0 {name=l212 sig_type=std_logic lab=gf2}
C {lab_pin.sym} 3420 180 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 150 0 0 {name=l214 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDF2, 10 uA/um; Vds 0.38 V at slow_cold} 3450 130 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 3400 350 0 0 {name=QPP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 320 0 0 {name=l215 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3380 350 0 0 {name=l216 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3420 380 0 0 {name=l217 sig_type=std_logic lab=epp2}
C {lab_pin.sym} 3420 350 0 0 {name=l218 sig_type=std_logic lab=vss}
T {peaked pair, Nx=1 as the flat pair} 3450 330 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 4100 350 0 0 {name=QPN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4120 320 0 0 {name=l219 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4080 350 0 0 {name=l220 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 4120 380 0 0 {name=l221 sig_type=std_logic lab=epn2}
C {lab_pin.sym} 4120 350 0 0 {name=l222 sig_type=std_logic lab=vss}
T {peaked pair, Nx=1 as QPP2} 4150 330 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3420 500 0 0 {name=RPP2 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3420 470 0 0 {name=l223 sig_type=std_logic lab=epp2}
C {lab_pin.sym} 3420 530 0 0 {name=l224 sig_type=std_logic lab=cp2}
T {emitter leg as RFP2: same DC gain whichever pair is on} 3470 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4120 500 0 0 {name=RPN2 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 4120 470 0 0 {name=l225 sig_type=std_logic lab=epn2}
C {lab_pin.sym} 4120 530 0 0 {name=l226 sig_type=std_logic lab=cp2}
T {m=4, matches RPP2} 4170 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3770 420 0 0 {name=CP2 model=cap_cmim w=5.6e-06 l=5.6e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 3770 390 0 0 {name=l227 sig_type=std_logic lab=epp2}
C {lab_pin.sym} 3770 450 0 0 {name=l228 sig_type=std_logic lab=epn2}
T {188 fF (m=4): zero at 2.0 GHz} 3820 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 650 0 0 {name=MCP2 w=4e-05 l=4.5e-07 ng=4 m=4 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 620 0 0 {name=l229 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 3380 650 0 0 {name=l230 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3420 680 0 0 {name=l231 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 3420 650 0 0 {name=l232 sig_type=std_logic lab=vss}
T {hv cascode, as MCF} 3450 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 800 0 0 {name=MTP2 w=4e-05 l=1e-06 ng=4 m=4 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 770 0 0 {name=l233 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 3380 800 0 0 {name=l234 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3420 830 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 800 0 0 {name=l236 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDP2} 3450 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 150 0 0 {name=MDF2 w=5e-06 l=1e-06 ng=1 m=4 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 120 0 0 {name=l237 sig_type=std_logic lab=gf2}
C {lab_pin.sym} 4080 150 0 0 {name=l238 sig_type=std_logic lab=gf2}
C {lab_pin.sym} 4120 180 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 150 0 0 {name=l240 sig_type=std_logic lab=vss}
T {flat tail's mirror diode, 45 uA a unit at 9 uA/um} 4150 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 800 0 0 {name=MDP2 w=5e-06 l=1e-06 ng=1 m=4 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 770 0 0 {name=l241 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 4080 800 0 0 {name=l242 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 4120 830 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 800 0 0 {name=l244 sig_type=std_logic lab=vss}
T {peaked tail's mirror diode, as MDF2} 4150 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1000 0 0 {name=MSRC2 w=9e-06 l=1e-06 ng=1 m=4 as=2.79e-12 ad=2.79e-12 ps=1.862e-05 pd=1.862e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 970 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 1000 0 0 {name=l246 sig_type=std_logic lab=pref}
C {lab_pin.sym} 3420 1030 0 0 {name=l247 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 3420 1000 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {steered reference, 180 uA: 9/20 of MPREF, m=4} 3450 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1150 0 0 {name=MSF2 w=4e-06 l=1.3e-07 ng=1 m=4 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 1120 0 0 {name=l249 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 3280 1150 0 0 {name=l250 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 3320 1180 0 0 {name=l251 sig_type=std_logic lab=gf2}
C {lab_pin.sym} 3320 1150 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {to the flat diode while the bit is 0; 4 um keeps its drop under 20 mV} 3350 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1150 0 0 {name=MSP2 w=4e-06 l=1.3e-07 ng=1 m=4 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 1120 0 0 {name=l253 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 3680 1150 0 0 {name=l254 sig_type=std_logic lab=boostb2}
C {lab_pin.sym} 3720 1180 0 0 {name=l255 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3720 1150 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {to the peaked diode while the bit is 1; 4 um as MSF} 3750 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1000 0 0 {name=MOF2 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 970 0 0 {name=l257 sig_type=std_logic lab=gf2}
C {lab_pin.sym} 4080 1000 0 0 {name=l258 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 4120 1030 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 1000 0 0 {name=l260 sig_type=std_logic lab=vss}
T {holds the idle flat tail off; minimum size, static} 4150 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1150 0 0 {name=MOP2 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 1120 0 0 {name=l261 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 4080 1150 0 0 {name=l262 sig_type=std_logic lab=boostb2}
C {lab_pin.sym} 4120 1180 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 1150 0 0 {name=l264 sig_type=std_logic lab=vss}
T {holds the idle peaked tail off; minimum size, static} 4150 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1300 0 0 {name=MIP2 w=1e-06 l=1.3e-07 ng=1 m=1 as=3.1e-13 ad=3.1e-13 ps=2.62e-06 pd=2.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 1270 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4080 1300 0 0 {name=l266 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 4120 1330 0 0 {name=l267 sig_type=std_logic lab=boostb2}
C {lab_pin.sym} 4120 1300 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {bit inverter, near minimum, static} 4150 1280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1450 0 0 {name=MIN2 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 1420 0 0 {name=l269 sig_type=std_logic lab=boostb2}
C {lab_pin.sym} 4080 1450 0 0 {name=l270 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 4120 1480 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 1450 0 0 {name=l272 sig_type=std_logic lab=vss}
T {bit inverter, near minimum, static} 4150 1430 0 0 0.18 0.18 {}
T {SLICE 3, WEIGHT 8, 3.2 mA} 4800 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 4900 -300 0 0 {name=QFP3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4920 -330 0 0 {name=l273 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4880 -300 0 0 {name=l274 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 4920 -270 0 0 {name=l275 sig_type=std_logic lab=efp3}
C {lab_pin.sym} 4920 -300 0 0 {name=l276 sig_type=std_logic lab=vss}
T {flat pair; Nx=2: 0.8 mA an emitter, fT over 100 GHz} 4950 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 5600 -300 0 0 {name=QFN3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5620 -330 0 0 {name=l277 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 5580 -300 0 0 {name=l278 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 5620 -270 0 0 {name=l279 sig_type=std_logic lab=efn3}
C {lab_pin.sym} 5620 -300 0 0 {name=l280 sig_type=std_logic lab=vss}
T {flat pair, Nx=2 as QFP3} 5650 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4920 -150 0 0 {name=RFP3 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 4920 -180 0 0 {name=l281 sig_type=std_logic lab=efp3}
C {lab_pin.sym} 4920 -120 0 0 {name=l282 sig_type=std_logic lab=cf3}
T {emitter leg 106 ohm (unit 845 ohm, m=8): I*R alike in every slice} 4970 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 5620 -150 0 0 {name=RFN3 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 5620 -180 0 0 {name=l283 sig_type=std_logic lab=efn3}
C {lab_pin.sym} 5620 -120 0 0 {name=l284 sig_type=std_logic lab=cf3}
T {m=8, matches RFP3} 5670 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 0 0 0 {name=MCF3 w=4e-05 l=4.5e-07 ng=4 m=8 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4920 -30 0 0 {name=l285 sig_type=std_logic lab=cf3}
C {lab_pin.sym} 4880 0 0 0 {name=l286 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4920 30 0 0 {name=l287 sig_type=std_logic lab=tf3}
C {lab_pin.sym} 4920 0 0 0 {name=l288 sig_type=std_logic lab=vss}
T {hv cascode, 10 uA/um: holds the lv tail under 1.32 V while this pair is idle} 4950 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 150 0 0 {name=MTF3 w=4e-05 l=1e-06 ng=4 m=8 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4920 120 0 0 {name=l289 sig_type=std_logic lab=tf3}
C {lab_pin.sym} 4880 150 0 0 {name=l290 sig_type=std_logic lab=gf3}
C {lab_pin.sym} 4920 180 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 150 0 0 {name=l292 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDF3, 10 uA/um; Vds 0.38 V at slow_cold} 4950 130 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 4900 350 0 0 {name=QPP3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4920 320 0 0 {name=l293 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4880 350 0 0 {name=l294 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 4920 380 0 0 {name=l295 sig_type=std_logic lab=epp3}
C {lab_pin.sym} 4920 350 0 0 {name=l296 sig_type=std_logic lab=vss}
T {peaked pair, Nx=2 as the flat pair} 4950 330 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 5600 350 0 0 {name=QPN3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5620 320 0 0 {name=l297 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 5580 350 0 0 {name=l298 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 5620 380 0 0 {name=l299 sig_type=std_logic lab=epn3}
C {lab_pin.sym} 5620 350 0 0 {name=l300 sig_type=std_logic lab=vss}
T {peaked pair, Nx=2 as QPP3} 5650 330 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4920 500 0 0 {name=RPP3 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 4920 470 0 0 {name=l301 sig_type=std_logic lab=epp3}
C {lab_pin.sym} 4920 530 0 0 {name=l302 sig_type=std_logic lab=cp3}
T {emitter leg as RFP3: same DC gain whichever pair is on} 4970 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 5620 500 0 0 {name=RPN3 w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 5620 470 0 0 {name=l303 sig_type=std_logic lab=epn3}
C {lab_pin.sym} 5620 530 0 0 {name=l304 sig_type=std_logic lab=cp3}
T {m=8, matches RPP3} 5670 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5270 420 0 0 {name=CP3 model=cap_cmim w=5.6e-06 l=5.6e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 5270 390 0 0 {name=l305 sig_type=std_logic lab=epp3}
C {lab_pin.sym} 5270 450 0 0 {name=l306 sig_type=std_logic lab=epn3}
T {376 fF (m=8): zero at 2.0 GHz} 5320 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 650 0 0 {name=MCP3 w=4e-05 l=4.5e-07 ng=4 m=8 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4920 620 0 0 {name=l307 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 4880 650 0 0 {name=l308 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4920 680 0 0 {name=l309 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 4920 650 0 0 {name=l310 sig_type=std_logic lab=vss}
T {hv cascode, as MCF} 4950 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 800 0 0 {name=MTP3 w=4e-05 l=1e-06 ng=4 m=8 as=1.24e-11 ad=1.24e-11 ps=8.248e-05 pd=8.248e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4920 770 0 0 {name=l311 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 4880 800 0 0 {name=l312 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 4920 830 0 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 800 0 0 {name=l314 sig_type=std_logic lab=vss}
T {tail, 8x the diode MDP3} 4950 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 150 0 0 {name=MDF3 w=5e-06 l=1e-06 ng=1 m=8 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 120 0 0 {name=l315 sig_type=std_logic lab=gf3}
C {lab_pin.sym} 5580 150 0 0 {name=l316 sig_type=std_logic lab=gf3}
C {lab_pin.sym} 5620 180 0 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 150 0 0 {name=l318 sig_type=std_logic lab=vss}
T {flat tail's mirror diode, 45 uA a unit at 9 uA/um} 5650 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 800 0 0 {name=MDP3 w=5e-06 l=1e-06 ng=1 m=8 as=1.55e-12 ad=1.55e-12 ps=1.062e-05 pd=1.062e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 770 0 0 {name=l319 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 5580 800 0 0 {name=l320 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 5620 830 0 0 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 800 0 0 {name=l322 sig_type=std_logic lab=vss}
T {peaked tail's mirror diode, as MDF3} 5650 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1000 0 0 {name=MSRC3 w=9e-06 l=1e-06 ng=1 m=8 as=2.79e-12 ad=2.79e-12 ps=1.862e-05 pd=1.862e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4920 970 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4880 1000 0 0 {name=l324 sig_type=std_logic lab=pref}
C {lab_pin.sym} 4920 1030 0 0 {name=l325 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 4920 1000 0 0 {name=l326 sig_type=std_logic lab=vdd}
T {steered reference, 360 uA: 9/20 of MPREF, m=8} 4950 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1150 0 0 {name=MSF3 w=4e-06 l=1.3e-07 ng=1 m=8 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4820 1120 0 0 {name=l327 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 4780 1150 0 0 {name=l328 sig_type=std_logic lab=boost3}
C {lab_pin.sym} 4820 1180 0 0 {name=l329 sig_type=std_logic lab=gf3}
C {lab_pin.sym} 4820 1150 0 0 {name=l330 sig_type=std_logic lab=vdd}
T {to the flat diode while the bit is 0; 4 um keeps its drop under 20 mV} 4850 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1150 0 0 {name=MSP3 w=4e-06 l=1.3e-07 ng=1 m=8 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5220 1120 0 0 {name=l331 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 5180 1150 0 0 {name=l332 sig_type=std_logic lab=boostb3}
C {lab_pin.sym} 5220 1180 0 0 {name=l333 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 5220 1150 0 0 {name=l334 sig_type=std_logic lab=vdd}
T {to the peaked diode while the bit is 1; 4 um as MSF} 5250 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1000 0 0 {name=MOF3 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 970 0 0 {name=l335 sig_type=std_logic lab=gf3}
C {lab_pin.sym} 5580 1000 0 0 {name=l336 sig_type=std_logic lab=boost3}
C {lab_pin.sym} 5620 1030 0 0 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 1000 0 0 {name=l338 sig_type=std_logic lab=vss}
T {holds the idle flat tail off; minimum size, static} 5650 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1150 0 0 {name=MOP3 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 1120 0 0 {name=l339 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 5580 1150 0 0 {name=l340 sig_type=std_logic lab=boostb3}
C {lab_pin.sym} 5620 1180 0 0 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 1150 0 0 {name=l342 sig_type=std_logic lab=vss}
T {holds the idle peaked tail off; minimum size, static} 5650 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1300 0 0 {name=MIP3 w=1e-06 l=1.3e-07 ng=1 m=1 as=3.1e-13 ad=3.1e-13 ps=2.62e-06 pd=2.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 1270 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 1300 0 0 {name=l344 sig_type=std_logic lab=boost3}
C {lab_pin.sym} 5620 1330 0 0 {name=l345 sig_type=std_logic lab=boostb3}
C {lab_pin.sym} 5620 1300 0 0 {name=l346 sig_type=std_logic lab=vdd}
T {bit inverter, near minimum, static} 5650 1280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1450 0 0 {name=MIN3 w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 1420 0 0 {name=l347 sig_type=std_logic lab=boostb3}
C {lab_pin.sym} 5580 1450 0 0 {name=l348 sig_type=std_logic lab=boost3}
C {lab_pin.sym} 5620 1480 0 0 {name=l349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 1450 0 0 {name=l350 sig_type=std_logic lab=vss}
T {bit inverter, near minimum, static} 5650 1430 0 0 0.18 0.18 {}
