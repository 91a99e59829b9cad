v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ready_loop - ready detector, settling delay, CLKC and BITCLK} -300 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=DECP}
C {ipin.sym} -300 30 0 0 {name=p2 lab=DECN}
C {ipin.sym} -300 60 0 0 {name=p3 lab=CONV_EN}
C {opin.sym} -300 90 0 0 {name=p4 lab=CLKC}
C {opin.sym} -300 120 0 0 {name=p5 lab=BITCLK}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VSS}

T {Ready detector} 0 80 0 0 0.3 0.3 {}
T {Ready is taken from the buffered DECP and DECN themselves, so BITCLK cannot rise before the decision
reaches the register pins.} 0 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 240 0 0 {name=MNAREADY w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l1 sig_type=std_logic lab=READYB}
C {lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {ready NOR} 60 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 240 0 0 {name=MNBREADY w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l5 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 300 240 0 0 {name=l6 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 340 270 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {ready NOR} 380 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 240 0 0 {name=MPAREADY w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l9 sig_type=std_logic lab=READYB_STACK}
C {lab_pin.sym} 620 240 0 0 {name=l10 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 660 270 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {ready NOR} 700 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 240 0 0 {name=MPBREADY w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l13 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 940 240 0 0 {name=l14 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 980 270 0 1 {name=l15 sig_type=std_logic lab=READYB_STACK}
C {lab_pin.sym} 980 240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {ready NOR} 1020 290 0 0 0.2 0.2 {}

T {Bit clock} 0 380 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 500 0 0 {name=MNREADY w=0.3u l=0.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=READY}
C {lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {L 0.7 um: BITCLK at least 0.3 ns behind DECP at fast} 60 550 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 500 0 0 {name=MPREADY w=0.6u l=0.7u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l21 sig_type=std_logic lab=READY}
C {lab_pin.sym} 300 500 0 0 {name=l22 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 340 530 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 500 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {L 0.7 um: BITCLK at least 0.3 ns behind DECP at fast} 380 550 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 500 0 0 {name=MNREADYD w=0.3u l=0.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l25 sig_type=std_logic lab=READYD}
C {lab_pin.sym} 620 500 0 0 {name=l26 sig_type=std_logic lab=READY}
C {lab_pin.sym} 660 530 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {L 0.7 um: BITCLK at least 0.3 ns behind DECP at fast} 700 550 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 500 0 0 {name=MPREADYD w=0.6u l=0.7u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l29 sig_type=std_logic lab=READYD}
C {lab_pin.sym} 940 500 0 0 {name=l30 sig_type=std_logic lab=READY}
C {lab_pin.sym} 980 530 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 500 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {L 0.7 um: BITCLK at least 0.3 ns behind DECP at fast} 1020 550 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1280 500 0 0 {name=MNBITCLK w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l33 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 1260 500 0 0 {name=l34 sig_type=std_logic lab=READYD}
C {lab_pin.sym} 1300 530 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {71 fF of register clock pins} 1340 550 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 500 0 0 {name=MPBITCLK w=2u l=0.13u ng=2 as=0.68p ad=0.19p ps=5.36u pd=2.38u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l37 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 1580 500 0 0 {name=l38 sig_type=std_logic lab=READYD}
C {lab_pin.sym} 1620 530 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {71 fF of register clock pins} 1660 550 0 0 0.2 0.2 {}

T {Settling delay} 0 640 0 0 0.3 0.3 {}
T {BITCLK empties CDELAY through MNDELAY, which holds DECP for the registers. When the comparator has
reset and BITCLK has fallen, CDELAY charges through RDELAY, and CLKC rises once it passes the NAND
threshold. RDELAY and CDELAY set the CDAC settling window, and no device in the delay is starved.} 0 670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 840 0 0 {name=MPDELAY w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l41 sig_type=std_logic lab=DELAY_R}
C {lab_pin.sym} -20 840 0 0 {name=l42 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {charge switch} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 840 0 0 {name=RDELAY w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 810 0 1 {name=l45 sig_type=std_logic lab=DELAY_R}
C {lab_pin.sym} 320 870 0 1 {name=l46 sig_type=std_logic lab=DELAY}
T {101 kohm at tt: window time constant} 380 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 840 0 0 {name=CDELAY model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l47 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 640 870 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {100 fF: window time constant} 700 890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 840 0 0 {name=MNDELAY w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l49 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 940 840 0 0 {name=l50 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 980 870 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 840 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {0.15 by 0.25 um: slow discharge holds DECP at the registers} 1020 890 0 0 0.2 0.2 {}

T {Comparator clock, held low without CONV_EN} 0 980 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 1100 0 0 {name=MNAGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l53 sig_type=std_logic lab=GOB}
C {lab_pin.sym} -20 1100 0 0 {name=l54 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 20 1130 0 1 {name=l55 sig_type=std_logic lab=GOB_STACK}
C {lab_pin.sym} 20 1100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {senses the delay node} 60 1150 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 1100 0 0 {name=MNBGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l57 sig_type=std_logic lab=GOB_STACK}
C {lab_pin.sym} 300 1100 0 0 {name=l58 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 340 1130 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {enable} 380 1150 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 1100 0 0 {name=MPAGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l61 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 620 1100 0 0 {name=l62 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 660 1130 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1100 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {senses the delay node} 700 1150 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1100 0 0 {name=MPBGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l65 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 940 1100 0 0 {name=l66 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 980 1130 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1100 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {enable} 1020 1150 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1280 1100 0 0 {name=MNCLKC w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l69 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1260 1100 0 0 {name=l70 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 1300 1130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {drives the comparator clock inverter} 1340 1150 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1100 0 0 {name=MPCLKC w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l73 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1580 1100 0 0 {name=l74 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 1620 1130 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1100 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {drives the comparator clock inverter} 1660 1150 0 0 0.2 0.2 {}

T {Wire load estimates} 0 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=CWREADYB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 1 {name=l77 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 0 1390 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1360 0 0 {name=CWREADYB_STACK model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 160 1330 0 1 {name=l79 sig_type=std_logic lab=READYB_STACK}
C {lab_pin.sym} 160 1390 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1360 0 0 {name=CWREADY model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l81 sig_type=std_logic lab=READY}
C {lab_pin.sym} 320 1390 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1360 0 0 {name=CWREADYD model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 1330 0 1 {name=l83 sig_type=std_logic lab=READYD}
C {lab_pin.sym} 480 1390 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1360 0 0 {name=CWBITCLK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1330 0 1 {name=l85 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 640 1390 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1360 0 0 {name=CWDELAY_R model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 1330 0 1 {name=l87 sig_type=std_logic lab=DELAY_R}
C {lab_pin.sym} 800 1390 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1360 0 0 {name=CWDELAY model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1330 0 1 {name=l89 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 960 1390 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1360 0 0 {name=CWGOB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 1 {name=l91 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 1120 1390 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 1360 0 0 {name=CWGOB_STACK model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l93 sig_type=std_logic lab=GOB_STACK}
C {lab_pin.sym} 1280 1390 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1360 0 0 {name=CWCLKC model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 1330 0 1 {name=l95 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1440 1390 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1360 0 0 {name=CWDECP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 1330 0 1 {name=l97 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 1600 1390 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1360 0 0 {name=CWDECN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1760 1330 0 1 {name=l99 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 1760 1390 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 1360 0 0 {name=CWCONV_EN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1920 1330 0 1 {name=l101 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 1920 1390 0 1 {name=l102 sig_type=std_logic lab=VSS}
