v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ready_loop - ready detector, start register, settling delay and CLKC} -300 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=DECP}
C {ipin.sym} -300 30 0 0 {name=p2 lab=DECN}
C {ipin.sym} -300 60 0 0 {name=p3 lab=CONV_EN}
C {opin.sym} -300 90 0 0 {name=p4 lab=CLKC}
C {opin.sym} -300 120 0 0 {name=p5 lab=BITCLK}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VSS}

T {Ready detector} 0 80 0 0 0.3 0.3 {}
T {Each decision is taken from the buffered DECP and DECN nets that the logic reads, so ready cannot
come before the decision that the logic stores.} 0 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 240 0 0 {name=MNDECPB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l1 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {small: little load on DECP} 60 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 240 0 0 {name=MPDECPB w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l5 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 300 240 0 0 {name=l6 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 340 270 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 240 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {small: little load on DECP} 380 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 240 0 0 {name=MNDECNB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l9 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 620 240 0 0 {name=l10 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 660 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {matched to MNDECPB} 700 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 240 0 0 {name=MPDECNB w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l13 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 940 240 0 0 {name=l14 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 980 270 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matched to MPDECPB} 1020 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1280 240 0 0 {name=MNAREADY w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l17 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1260 240 0 0 {name=l18 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 1300 270 0 1 {name=l19 sig_type=std_logic lab=READY_STACK}
C {lab_pin.sym} 1300 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {ready NAND, stacked pair} 1340 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 240 0 0 {name=MNBREADY w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l21 sig_type=std_logic lab=READY_STACK}
C {lab_pin.sym} 1580 240 0 0 {name=l22 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 1620 270 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {ready NAND, stacked pair} 1660 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1920 240 0 0 {name=MPAREADY w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 1 {name=l25 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1900 240 0 0 {name=l26 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 1940 270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {ready NAND, one side pulls up} 1980 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2240 240 0 0 {name=MPBREADY w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 210 0 1 {name=l29 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2220 240 0 0 {name=l30 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 2260 270 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 240 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {ready NAND, one side pulls up} 2300 290 0 0 0.2 0.2 {}

T {Bit clock} 0 380 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 500 0 0 {name=MNREADYB w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=READYB}
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=READY}
C {lab_pin.sym} 20 530 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {L 1 um: DECP settled at least 0.3 ns before made_q at fast} 60 550 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 500 0 0 {name=MPREADYB w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l37 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 300 500 0 0 {name=l38 sig_type=std_logic lab=READY}
C {lab_pin.sym} 340 530 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {L 1 um: DECP settled at least 0.3 ns before made_q at fast} 380 550 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 500 0 0 {name=MNBITCLK w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l41 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 620 500 0 0 {name=l42 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 660 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {13 clock pins: 12 cycle flags and the start register} 700 550 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 500 0 0 {name=MPBITCLK w=2u l=0.13u ng=2 as=0.68p ad=0.19p ps=5.36u pd=2.38u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l45 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 940 500 0 0 {name=l46 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 980 530 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 500 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {13 clock pins: 12 cycle flags and the start register} 1020 550 0 0 0.2 0.2 {}

T {Start register} 0 640 0 0 0.3 0.3 {}
T {The register is the cycle flags' flip-flop with a Q_N output, on BITCLK, a replica of the path
to made_q, so the chain stops only after the decision latch has closed. It is edge-triggered, so a
short BITCLK pulse sets it, and SETTLED clears it once the stop has reached the end of the chain.} 0 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 90 840 0 0 {name=xstart VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 0 820 0 0 {name=l49 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 0 840 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 860 0 0 {name=l51 sig_type=std_logic lab=SETTLED}
C {lab_pin.sym} 180 820 0 1 {name=l52 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 180 840 0 1 {name=l53 sig_type=std_logic lab=RUN_N}
T {replica of the cycle flag} 20 890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 840 0 0 {name=MNAGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l54 sig_type=std_logic lab=GO_N}
C {lab_pin.sym} 620 840 0 0 {name=l55 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 660 870 0 1 {name=l56 sig_type=std_logic lab=GO_STACK}
C {lab_pin.sym} 660 840 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {go NAND: enabled and not started} 700 890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 840 0 0 {name=MNBGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l58 sig_type=std_logic lab=GO_STACK}
C {lab_pin.sym} 940 840 0 0 {name=l59 sig_type=std_logic lab=RUN_N}
C {lab_pin.sym} 980 870 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 840 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {go NAND: enabled and not started} 1020 890 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 840 0 0 {name=MPAGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 1 {name=l62 sig_type=std_logic lab=GO_N}
C {lab_pin.sym} 1260 840 0 0 {name=l63 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 1300 870 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 840 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {go NAND: enabled and not started} 1340 890 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 840 0 0 {name=MPBGO w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l66 sig_type=std_logic lab=GO_N}
C {lab_pin.sym} 1580 840 0 0 {name=l67 sig_type=std_logic lab=RUN_N}
C {lab_pin.sym} 1620 870 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 840 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {go NAND: enabled and not started} 1660 890 0 0 0.2 0.2 {}

T {Settling delay} 0 980 0 0 0.3 0.3 {}
T {Seven inverters, each on a cap_cmim, so the delay follows MOSFET drive into kit capacitance as
the bottom-plate drivers do. The go edge passes each stage through its weak device (0.15 um), the
stop edge through its strong one, so the stop takes a fraction of the delay.} 0 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1160 0 0 {name=MNDELAY1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l70 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} -20 1160 0 0 {name=l71 sig_type=std_logic lab=GO_N}
C {lab_pin.sym} 20 1190 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1160 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {stop: fast} 60 1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1160 0 0 {name=MPDELAY1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 1 {name=l74 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 300 1160 0 0 {name=l75 sig_type=std_logic lab=GO_N}
C {lab_pin.sym} 340 1190 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1160 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {go: weak PMOS} 380 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1160 0 0 {name=CDELAY1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=l78 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 640 1190 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {4 by 4 um, 25 fF: load of the PMOS stages} 700 1210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 1160 0 0 {name=MNDELAY2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1130 0 1 {name=l80 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 940 1160 0 0 {name=l81 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 980 1190 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1160 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {go: weak NMOS} 1020 1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1160 0 0 {name=MPDELAY2 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1130 0 1 {name=l84 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 1260 1160 0 0 {name=l85 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 1300 1190 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1160 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {stop: fast} 1340 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1160 0 0 {name=CDELAY2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1130 0 1 {name=l88 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 1600 1190 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {5 by 5 um, 38 fF: load of the NMOS stages} 1660 1210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1320 0 0 {name=MNDELAY3 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l90 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} -20 1320 0 0 {name=l91 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 20 1350 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {stop: fast} 60 1370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1320 0 0 {name=MPDELAY3 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l94 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 300 1320 0 0 {name=l95 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 340 1350 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1320 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {go: weak PMOS} 380 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1320 0 0 {name=CDELAY3 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1290 0 1 {name=l98 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 640 1350 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {as CDELAY1} 700 1370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 1320 0 0 {name=MNDELAY4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l100 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 940 1320 0 0 {name=l101 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 980 1350 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1320 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {go: weak NMOS} 1020 1370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1320 0 0 {name=MPDELAY4 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 1 {name=l104 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 1260 1320 0 0 {name=l105 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 1300 1350 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1320 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {stop: fast} 1340 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1320 0 0 {name=CDELAY4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1290 0 1 {name=l108 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 1600 1350 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {as CDELAY2} 1660 1370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1480 0 0 {name=MNDELAY5 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l110 sig_type=std_logic lab=DELAY5}
C {lab_pin.sym} -20 1480 0 0 {name=l111 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 20 1510 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1480 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {stop: fast} 60 1530 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1480 0 0 {name=MPDELAY5 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1450 0 1 {name=l114 sig_type=std_logic lab=DELAY5}
C {lab_pin.sym} 300 1480 0 0 {name=l115 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 340 1510 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1480 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {go: weak PMOS} 380 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1480 0 0 {name=CDELAY5 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1450 0 1 {name=l118 sig_type=std_logic lab=DELAY5}
C {lab_pin.sym} 640 1510 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {as CDELAY1} 700 1530 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 1480 0 0 {name=MNDELAY6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1450 0 1 {name=l120 sig_type=std_logic lab=DELAY6}
C {lab_pin.sym} 940 1480 0 0 {name=l121 sig_type=std_logic lab=DELAY5}
C {lab_pin.sym} 980 1510 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1480 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {go: weak NMOS} 1020 1530 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1480 0 0 {name=MPDELAY6 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1450 0 1 {name=l124 sig_type=std_logic lab=DELAY6}
C {lab_pin.sym} 1260 1480 0 0 {name=l125 sig_type=std_logic lab=DELAY5}
C {lab_pin.sym} 1300 1510 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1480 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {stop: fast} 1340 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1480 0 0 {name=CDELAY6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1450 0 1 {name=l128 sig_type=std_logic lab=DELAY6}
C {lab_pin.sym} 1600 1510 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {as CDELAY2} 1660 1530 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1640 0 0 {name=MNSETTLED w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l130 sig_type=std_logic lab=SETTLED}
C {lab_pin.sym} -20 1640 0 0 {name=l131 sig_type=std_logic lab=DELAY6}
C {lab_pin.sym} 20 1670 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1640 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {stop: fast} 60 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1640 0 0 {name=MPSETTLED w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1610 0 1 {name=l134 sig_type=std_logic lab=SETTLED}
C {lab_pin.sym} 300 1640 0 0 {name=l135 sig_type=std_logic lab=DELAY6}
C {lab_pin.sym} 340 1670 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1640 0 1 {name=l137 sig_type=std_logic lab=VDD}
T {go: weak PMOS} 380 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1640 0 0 {name=CSETTLED model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l138 sig_type=std_logic lab=SETTLED}
C {lab_pin.sym} 640 1670 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {as CDELAY1} 700 1690 0 0 0.2 0.2 {}

T {Comparator clock, held low without CONV_EN} 0 1780 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 1900 0 0 {name=MNACLKC w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l140 sig_type=std_logic lab=CLKC_N}
C {lab_pin.sym} -20 1900 0 0 {name=l141 sig_type=std_logic lab=SETTLED}
C {lab_pin.sym} 20 1930 0 1 {name=l142 sig_type=std_logic lab=CLKC_STACK}
C {lab_pin.sym} 20 1900 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {end of the chain} 60 1950 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 1900 0 0 {name=MNBCLKC w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1870 0 1 {name=l144 sig_type=std_logic lab=CLKC_STACK}
C {lab_pin.sym} 300 1900 0 0 {name=l145 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 340 1930 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1900 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {enable} 380 1950 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 1900 0 0 {name=MPACLKC w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1870 0 1 {name=l148 sig_type=std_logic lab=CLKC_N}
C {lab_pin.sym} 620 1900 0 0 {name=l149 sig_type=std_logic lab=SETTLED}
C {lab_pin.sym} 660 1930 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1900 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {end of the chain} 700 1950 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1900 0 0 {name=MPBCLKC w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1870 0 1 {name=l152 sig_type=std_logic lab=CLKC_N}
C {lab_pin.sym} 940 1900 0 0 {name=l153 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 980 1930 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1900 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {enable} 1020 1950 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1280 1900 0 0 {name=MNCLKC w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1870 0 1 {name=l156 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1260 1900 0 0 {name=l157 sig_type=std_logic lab=CLKC_N}
C {lab_pin.sym} 1300 1930 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1900 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {drives the comparator clock inverter} 1340 1950 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1900 0 0 {name=MPCLKC w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l160 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1580 1900 0 0 {name=l161 sig_type=std_logic lab=CLKC_N}
C {lab_pin.sym} 1620 1930 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1900 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {drives the comparator clock inverter} 1660 1950 0 0 0.2 0.2 {}

T {Wire load estimates} 0 2040 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=CWDECPB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 2130 0 1 {name=l164 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 0 2190 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 2160 0 0 {name=CWDECNB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 160 2130 0 1 {name=l166 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 160 2190 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 2160 0 0 {name=CWREADY model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 320 2130 0 1 {name=l168 sig_type=std_logic lab=READY}
C {lab_pin.sym} 320 2190 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 2160 0 0 {name=CWREADY_STACK model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 480 2130 0 1 {name=l170 sig_type=std_logic lab=READY_STACK}
C {lab_pin.sym} 480 2190 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 2160 0 0 {name=CWREADYB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 640 2130 0 1 {name=l172 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 640 2190 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2160 0 0 {name=CWBITCLK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2130 0 1 {name=l174 sig_type=std_logic lab=BITCLK}
C {lab_pin.sym} 800 2190 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 2160 0 0 {name=CWRUN_N model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 960 2130 0 1 {name=l176 sig_type=std_logic lab=RUN_N}
C {lab_pin.sym} 960 2190 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 2160 0 0 {name=CWGO_N model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1120 2130 0 1 {name=l178 sig_type=std_logic lab=GO_N}
C {lab_pin.sym} 1120 2190 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 2160 0 0 {name=CWGO_STACK model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 1 {name=l180 sig_type=std_logic lab=GO_STACK}
C {lab_pin.sym} 1280 2190 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 2160 0 0 {name=CWSETTLED model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 2130 0 1 {name=l182 sig_type=std_logic lab=SETTLED}
C {lab_pin.sym} 1440 2190 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2160 0 0 {name=CWCLKC_N model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 2130 0 1 {name=l184 sig_type=std_logic lab=CLKC_N}
C {lab_pin.sym} 1600 2190 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 2160 0 0 {name=CWCLKC_STACK model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1760 2130 0 1 {name=l186 sig_type=std_logic lab=CLKC_STACK}
C {lab_pin.sym} 1760 2190 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 2160 0 0 {name=CWCLKC model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 2130 0 1 {name=l188 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1920 2190 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 2160 0 0 {name=CWDECP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2080 2130 0 1 {name=l190 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 2080 2190 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 2160 0 0 {name=CWDECN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2240 2130 0 1 {name=l192 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 2240 2190 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 2160 0 0 {name=CWCONV_EN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2400 2130 0 1 {name=l194 sig_type=std_logic lab=CONV_EN}
C {lab_pin.sym} 2400 2190 0 1 {name=l195 sig_type=std_logic lab=VSS}
