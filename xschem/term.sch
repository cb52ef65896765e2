v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
term.sch: pad, ESD, 50 ohm termination, cal short
------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -900 -300 0 0 {name=p1 lab=rx_p}
C {iopin.sym} -900 -260 0 0 {name=p2 lab=rx_n}
C {ipin.sym} -900 -220 0 0 {name=p3 lab=cal}
C {iopin.sym} -900 -180 0 0 {name=p4 lab=vtt}
C {iopin.sym} -900 -140 0 0 {name=p5 lab=vcc}
C {iopin.sym} -900 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -60 0 0 {name=p7 lab=vss}
T {PADS AND TERMINATION} -600 -430 0 0 0.3 0.3 {}
C {capa.sym} -600 -300 0 0 {name=CPADP value=140f m=1}
C {lab_pin.sym} -600 -330 0 0 {name=l8 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} -600 -270 0 0 {name=l9 sig_type=std_logic lab=vss}
T {estimated pad capacitance, the kit's bondpad model is empty} -550 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/diodevdd_2kv.sym} -600 -100 0 0 {name=DUPP model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l10 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -600 -70 0 0 {name=l11 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} -630 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {kit 2 kV ESD to vcc, about 30 fF; the pad rests near vcc} -550 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/diodevss_2kv.sym} -600 100 0 0 {name=DDNP model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} -630 100 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -600 70 0 0 {name=l14 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} -600 130 0 0 {name=l15 sig_type=std_logic lab=vss}
T {kit 2 kV ESD to vss, about 30 fF} -550 80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -600 300 0 0 {name=RTP w=2e-05 l=3.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 270 0 0 {name=l16 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} -600 330 0 0 {name=l17 sig_type=std_logic lab=vtt}
T {50 ohm; 20 um wide for 4 mA DC from the DC-coupled transmitter} -550 280 0 0 0.18 0.18 {}
C {capa.sym} -600 450 0 0 {name=CWP value=5f m=1}
C {lab_pin.sym} -600 420 0 0 {name=l18 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} -600 480 0 0 {name=l19 sig_type=std_logic lab=vss}
T {estimated: 40 um Metal3 from the pad to the cal switch} -550 430 0 0 0.18 0.18 {}
C {capa.sym} 400 -300 0 0 {name=CPADN value=140f m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l20 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 400 -270 0 0 {name=l21 sig_type=std_logic lab=vss}
T {estimated pad capacitance, the kit's bondpad model is empty} 450 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/diodevdd_2kv.sym} 400 -100 0 0 {name=DUPN model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l22 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 -70 0 0 {name=l23 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 370 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {kit 2 kV ESD to vcc, about 30 fF; the pad rests near vcc} 450 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/diodevss_2kv.sym} 400 100 0 0 {name=DDNN model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 370 100 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 70 0 0 {name=l26 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 400 130 0 0 {name=l27 sig_type=std_logic lab=vss}
T {kit 2 kV ESD to vss, about 30 fF} 450 80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RTN w=2e-05 l=3.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l28 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 400 330 0 0 {name=l29 sig_type=std_logic lab=vtt}
T {50 ohm; 20 um wide for 4 mA DC from the DC-coupled transmitter} 450 280 0 0 0.18 0.18 {}
C {capa.sym} 400 450 0 0 {name=CWN value=5f m=1}
C {lab_pin.sym} 400 420 0 0 {name=l30 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 400 480 0 0 {name=l31 sig_type=std_logic lab=vss}
T {estimated: 40 um Metal3 from the pad to the cal switch} 450 430 0 0 0.18 0.18 {}
T {CAL SWITCH AND ITS DRIVER} -600 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MSW w=3.2e-05 l=4e-07 ng=4 m=1 as=9.92e-12 ad=9.92e-12 ps=6.648e-05 pd=6.648e-05 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 0 {name=l32 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} -20 700 0 0 {name=l33 sig_type=std_logic lab=calg}
C {lab_pin.sym} 20 730 0 0 {name=l34 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 20 700 0 0 {name=l35 sig_type=std_logic lab=vcc}
T {32 um: 203 ohm on at typical, 294 ohm at slow; off it adds about 15 fF a side. The far end idles during calibration, so a few hundred ohms short the pads well enough.} 50 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 900 0 0 {name=MIP w=1e-06 l=1.3e-07 ng=1 m=1 as=3.1e-13 ad=3.1e-13 ps=2.62e-06 pd=2.62e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 870 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 900 0 0 {name=l37 sig_type=std_logic lab=cal}
C {lab_pin.sym} -580 930 0 0 {name=l38 sig_type=std_logic lab=calb}
C {lab_pin.sym} -580 900 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {cal inverter on vdd, near minimum, static} -550 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1050 0 0 {name=MIN w=5e-07 l=1.3e-07 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 1020 0 0 {name=l40 sig_type=std_logic lab=calb}
C {lab_pin.sym} -620 1050 0 0 {name=l41 sig_type=std_logic lab=cal}
C {lab_pin.sym} -580 1080 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1050 0 0 {name=l43 sig_type=std_logic lab=vss}
T {cal inverter on vdd, near minimum, static} -550 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1050 0 0 {name=MLN1 w=4e-06 l=4.5e-07 ng=1 m=1 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 1020 0 0 {name=l44 sig_type=std_logic lab=cals}
C {lab_pin.sym} -220 1050 0 0 {name=l45 sig_type=std_logic lab=cal}
C {lab_pin.sym} -180 1080 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1050 0 0 {name=l47 sig_type=std_logic lab=vss}
T {shifter pull-down, 4 um: wins over MLP1 at vcc 2.625 V, vdd 1.14 V} -150 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1050 0 0 {name=MLN2 w=4e-06 l=4.5e-07 ng=1 m=1 as=1.24e-12 ad=1.24e-12 ps=8.62e-06 pd=8.62e-06 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1020 0 0 {name=l48 sig_type=std_logic lab=calh}
C {lab_pin.sym} 280 1050 0 0 {name=l49 sig_type=std_logic lab=calb}
C {lab_pin.sym} 320 1080 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1050 0 0 {name=l51 sig_type=std_logic lab=vss}
T {shifter pull-down, as MLN1} 350 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 900 0 0 {name=MLP1 w=5e-07 l=2e-06 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 870 0 0 {name=l52 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -220 900 0 0 {name=l53 sig_type=std_logic lab=calh}
C {lab_pin.sym} -180 930 0 0 {name=l54 sig_type=std_logic lab=cals}
C {lab_pin.sym} -180 900 0 0 {name=l55 sig_type=std_logic lab=vcc}
T {cross-coupled pull-up, 0.5/2 um so the pull-downs win} -150 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MLP2 w=5e-07 l=2e-06 ng=1 m=1 as=1.55e-13 ad=1.55e-13 ps=1.62e-06 pd=1.62e-06 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 870 0 0 {name=l56 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 900 0 0 {name=l57 sig_type=std_logic lab=cals}
C {lab_pin.sym} 320 930 0 0 {name=l58 sig_type=std_logic lab=calh}
C {lab_pin.sym} 320 900 0 0 {name=l59 sig_type=std_logic lab=vcc}
T {cross-coupled pull-up, 0.5/2 um so the pull-downs win} 350 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 900 0 0 {name=MGP w=2e-06 l=4.5e-07 ng=1 m=1 as=6.2e-13 ad=6.2e-13 ps=4.62e-06 pd=4.62e-06 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 870 0 0 {name=l60 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 680 900 0 0 {name=l61 sig_type=std_logic lab=calh}
C {lab_pin.sym} 720 930 0 0 {name=l62 sig_type=std_logic lab=calg}
C {lab_pin.sym} 720 900 0 0 {name=l63 sig_type=std_logic lab=vcc}
T {gate driver, 2 um: switch gate to vcc within 1 ns of cal falling} 750 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1050 0 0 {name=MGN w=2e-06 l=4.5e-07 ng=1 m=1 as=6.2e-13 ad=6.2e-13 ps=4.62e-06 pd=4.62e-06 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1020 0 0 {name=l64 sig_type=std_logic lab=calg}
C {lab_pin.sym} 680 1050 0 0 {name=l65 sig_type=std_logic lab=calh}
C {lab_pin.sym} 720 1080 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1050 0 0 {name=l67 sig_type=std_logic lab=vss}
T {gate driver, 2 um: switch gate to vss within 3.5 ns of cal rising, set by the shifter's weak pull-ups} 750 1030 0 0 0.18 0.18 {}
