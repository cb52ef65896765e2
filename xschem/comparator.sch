v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator: HBT latch comparator with threshold injection
------------------------------------------------------------} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} 0 -180 0 0 {name=p0 lab=in_p}
C {ipin.sym} 120 -180 0 0 {name=p1 lab=in_n}
C {ipin.sym} 240 -180 0 0 {name=p2 lab=ck_p}
C {ipin.sym} 360 -180 0 0 {name=p3 lab=ck_n}
C {iopin.sym} 480 -180 0 0 {name=p4 lab=inj_p}
C {iopin.sym} 600 -180 0 0 {name=p5 lab=inj_n}
C {opin.sym} 720 -180 0 0 {name=p6 lab=q_p}
C {opin.sym} 840 -180 0 0 {name=p7 lab=q_n}
C {ipin.sym} 960 -180 0 0 {name=p8 lab=nbias}
C {iopin.sym} 1080 -180 0 0 {name=p9 lab=vcc}
C {iopin.sym} 1200 -180 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 30 0 0 {name=l1 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 40 60 0 1 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 80 90 0 0 {name=l3 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 80 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, three Nx=1 a side at 0.13 mA each: area mismatch is drawn per instance, so it averages} -40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 380 60 0 1 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 420 90 0 0 {name=l7 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches Q1; Q1B, Q1C, Q2B and Q2C below} 300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 60 0 0 {name=R1 w=3u l=4.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 740 90 0 0 {name=l10 sig_type=std_logic lab=degen}
T {375 ohm degeneration at 0.4 mA: linear past 250 mV as at 750 ohm and half the current; 3 um wide for matching} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 60 0 0 {name=R2 w=3u l=4.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 30 0 0 {name=l11 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 1080 90 0 0 {name=l12 sig_type=std_logic lab=degen}
T {matches R1} 980 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 60 0 0 {name=R3 w=2u l=2.64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 30 0 0 {name=l13 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1420 90 0 0 {name=l14 sig_type=std_logic lab=pre_tail}
T {0.3 V drop keeps the lv tail under 1.32 V at fast} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=72u l=1u ng=8 m=1 as=22.32p ad=22.32p ps=148.96u pd=148.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 30 0 0 {name=l15 sig_type=std_logic lab=pre_tail}
C {lab_pin.sym} 1740 60 0 1 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 90 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 60 0 0 {name=l18 sig_type=std_logic lab=vss}
T {0.8 mA preamp tail at 11 uA/um: twice the current at half the resistance, so the load node carries two track devices a side} 1660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 300 0 0 {name=R4 w=3u l=3.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 270 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 60 330 0 0 {name=l20 sig_type=std_logic lab=inj_p}
T {300 ohm load, 3 um wide for matching: CM and full-scale threshold drop as at 600 ohm and half the current; half the resistance carries the extra track devices} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R5 w=3u l=3.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 330 0 0 {name=l22 sig_type=std_logic lab=inj_n}
T {matches R4} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 270 0 0 {name=l23 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 720 300 0 1 {name=l24 sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 760 330 0 0 {name=l25 sig_type=std_logic lab=track}
C {lab_pin.sym} 760 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {track pair, two Nx=1 a side: its offset is divided by the preamp gain of 0.65 only; a third a side slowed the load node past the sampling window} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 270 0 0 {name=l27 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1060 300 0 1 {name=l28 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 1100 330 0 0 {name=l29 sig_type=std_logic lab=track}
C {lab_pin.sym} 1100 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {matches Q3; Q3B, Q4B and the neutralisers QN1 to QN2B below} 980 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 270 0 0 {name=l31 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1400 300 0 1 {name=l32 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1440 330 0 0 {name=l33 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1440 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {cross-coupled pair, two Nx=1 a side: its mismatch sets the clocked shift} 1320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 270 0 0 {name=l35 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1740 300 0 1 {name=l36 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1780 330 0 0 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {matches Q5; Q5B and Q6B below} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 540 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 510 0 0 {name=l39 sig_type=std_logic lab=track}
C {lab_pin.sym} 40 540 0 1 {name=l40 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 80 570 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 540 0 0 {name=l42 sig_type=std_logic lab=vss}
T {clock pair, Nx=1: light clock load} -40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 540 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 510 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 380 540 0 1 {name=l44 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 420 570 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 540 0 0 {name=l46 sig_type=std_logic lab=vss}
T {matches Q7} 300 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 540 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=52u l=1u ng=4 m=2 as=16.12p ad=16.12p ps=106.5u pd=106.5u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 510 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 540 0 1 {name=l48 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 760 570 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 540 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1.2 mA latch tail at 11 uA/um} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 540 0 0 {name=R6 w=4u l=2.95u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 510 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1080 570 0 0 {name=l52 sig_type=std_logic lab=q_p}
T {208 ohm: 250 mV swing at 1.2 mA, half the output nodes' time constant} 980 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 540 0 0 {name=R7 w=4u l=2.95u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 510 0 0 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 570 0 0 {name=l54 sig_type=std_logic lab=q_n}
T {matches R6} 1320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 1020 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 990 0 0 {name=lQ1Bc sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 40 1020 0 1 {name=lQ1Bb sig_type=std_logic lab=in_p}
C {lab_pin.sym} 80 1050 0 0 {name=lQ1Be sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 80 1020 0 0 {name=lQ1Bs sig_type=std_logic lab=vss}
T {second input device of Q1} -40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1020 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 990 0 0 {name=lQ2Bc sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 380 1020 0 1 {name=lQ2Bb sig_type=std_logic lab=in_n}
C {lab_pin.sym} 420 1050 0 0 {name=lQ2Be sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 420 1020 0 0 {name=lQ2Bs sig_type=std_logic lab=vss}
T {second input device of Q2} 300 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 1020 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 990 0 0 {name=lQ1Cc sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 720 1020 0 1 {name=lQ1Cb sig_type=std_logic lab=in_p}
C {lab_pin.sym} 760 1050 0 0 {name=lQ1Ce sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 760 1020 0 0 {name=lQ1Cs sig_type=std_logic lab=vss}
T {third input device of Q1} 640 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1020 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 990 0 0 {name=lQ2Cc sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 1060 1020 0 1 {name=lQ2Cb sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1100 1050 0 0 {name=lQ2Ce sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 1100 1020 0 0 {name=lQ2Cs sig_type=std_logic lab=vss}
T {third input device of Q2} 980 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 1020 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 990 0 0 {name=lQ5Bc sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1400 1020 0 1 {name=lQ5Bb sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1440 1050 0 0 {name=lQ5Be sig_type=std_logic lab=hold}
C {lab_pin.sym} 1440 1020 0 0 {name=lQ5Bs sig_type=std_logic lab=vss}
T {second latch device of Q5} 1320 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 1020 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 990 0 0 {name=lQ6Bc sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1740 1020 0 1 {name=lQ6Bb sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1780 1050 0 0 {name=lQ6Be sig_type=std_logic lab=hold}
C {lab_pin.sym} 1780 1020 0 0 {name=lQ6Bs sig_type=std_logic lab=vss}
T {second latch device of Q6} 1660 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 1260 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 1230 0 0 {name=lQ3Bc sig_type=std_logic lab=q_n}
C {lab_pin.sym} 40 1260 0 1 {name=lQ3Bb sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 80 1290 0 0 {name=lQ3Be sig_type=std_logic lab=track}
C {lab_pin.sym} 80 1260 0 0 {name=lQ3Bs sig_type=std_logic lab=vss}
T {second track device of Q3} -40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1260 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1230 0 0 {name=lQ4Bc sig_type=std_logic lab=q_p}
C {lab_pin.sym} 380 1260 0 1 {name=lQ4Bb sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 420 1290 0 0 {name=lQ4Be sig_type=std_logic lab=track}
C {lab_pin.sym} 420 1260 0 0 {name=lQ4Bs sig_type=std_logic lab=vss}
T {second track device of Q4} 300 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 1500 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 1470 0 0 {name=lQN1c sig_type=std_logic lab=q_p}
C {lab_pin.sym} 40 1500 0 1 {name=lQN1b sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 80 1530 0 0 {name=lQN1e sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 80 1500 0 0 {name=lQN1s sig_type=std_logic lab=vss}
T {neutraliser of Q3, base tied to emitter: its q_p to inj_p base-collector capacitance cancels Q3's from q_n, so the outputs' recovery in track does not kick the load node} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=QN1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1470 0 0 {name=lQN1Bc sig_type=std_logic lab=q_p}
C {lab_pin.sym} 380 1500 0 1 {name=lQN1Bb sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 420 1530 0 0 {name=lQN1Be sig_type=std_logic lab=inj_p}
C {lab_pin.sym} 420 1500 0 0 {name=lQN1Bs sig_type=std_logic lab=vss}
T {matches QN1, neutraliser of Q3B} 300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 1500 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 1470 0 0 {name=lQN2c sig_type=std_logic lab=q_n}
C {lab_pin.sym} 720 1500 0 1 {name=lQN2b sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 760 1530 0 0 {name=lQN2e sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 760 1500 0 0 {name=lQN2s sig_type=std_logic lab=vss}
T {matches QN1, neutraliser of Q4 from q_n to inj_n} 640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1500 0 0 {name=QN2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1470 0 0 {name=lQN2Bc sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1060 1500 0 1 {name=lQN2Bb sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 1100 1530 0 0 {name=lQN2Be sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 1100 1500 0 0 {name=lQN2Bs sig_type=std_logic lab=vss}
T {matches QN1, neutraliser of Q4B} 980 1550 0 0 0.2 0.2 {}
