v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator - StrongARM latch with return-to-zero decision outputs} -300 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 60 0 0 {name=p3 lab=CLKC}
C {opin.sym} -300 90 0 0 {name=p4 lab=XP}
C {opin.sym} -300 120 0 0 {name=p5 lab=XN}
C {opin.sym} -300 150 0 0 {name=p6 lab=DECP}
C {opin.sym} -300 180 0 0 {name=p7 lab=DECN}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VSS}

T {Clock and front end} 0 80 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 200 0 0 {name=MNCLOCK w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {drives tail and five resets} 60 250 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 200 0 0 {name=MPCLOCK w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 300 200 0 0 {name=l6 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 340 230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {drives tail and five resets} 380 250 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 200 0 0 {name=MTAIL w=0.7u l=0.13u ng=2 as=0.238p ad=0.0665p ps=2.76u pd=1.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 200 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 660 230 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W 0.7 um: low tail current, long integration, low noise} 700 250 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 200 0 0 {name=MINP w=2.5u l=0.3u ng=2 as=0.85p ad=0.2375p ps=6.36u pd=2.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l13 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 940 200 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 980 230 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 980 200 0 1 {name=l16 sig_type=std_logic lab=TAIL}
T {PMOS pair, body on tail: 0.55 V VSG at a 0.5 V input at slow} 1020 250 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 200 0 0 {name=MINN w=2.5u l=0.3u ng=2 as=0.85p ad=0.2375p ps=6.36u pd=2.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l17 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1260 200 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1300 230 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1300 200 0 1 {name=l20 sig_type=std_logic lab=TAIL}
T {matched to MINP} 1340 250 0 0 0.2 0.2 {}

T {Regenerative latch} 0 340 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 460 0 0 {name=MLPP w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 460 0 0 {name=l22 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 490 0 1 {name=l23 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 20 460 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 60 510 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 460 0 0 {name=MLPN w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 300 460 0 0 {name=l26 sig_type=std_logic lab=XP}
C {lab_pin.sym} 340 490 0 1 {name=l27 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 340 460 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 380 510 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 460 0 0 {name=MLNP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 460 0 0 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} 660 490 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 700 510 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 460 0 0 {name=MLNN w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 940 460 0 0 {name=l34 sig_type=std_logic lab=XP}
C {lab_pin.sym} 980 490 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 1020 510 0 0 0.2 0.2 {}

T {Integration capacitors and resets} 0 600 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 720 0 0 {name=MLOADMIDP w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l38 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 20 750 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {gate capacitor, inverted while the drain node is low: long integration for noise} 60 770 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 720 0 0 {name=MLOADMIDN w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 720 0 0 {name=l42 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 340 750 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 720 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matched to MLOADMIDP} 380 770 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 720 0 0 {name=MRSTMIDP w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l45 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 620 720 0 0 {name=l46 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 660 750 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 720 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {W 1.5 um: empties the gate capacitor well inside 1 ns, so no slow kick reaches the top plates} 700 770 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 720 0 0 {name=MRSTMIDN w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l49 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 940 720 0 0 {name=l50 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 980 750 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 720 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matched to MRSTMIDP} 1020 770 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1280 720 0 0 {name=MRSTTAIL w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1260 720 0 0 {name=l54 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1300 750 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 720 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {tail at VSS in reset: every evaluation starts from the same tail charge} 1340 770 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 980 0 0 {name=MRSTXP w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l57 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 980 0 0 {name=l58 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 1010 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 980 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {XP to VSS while CLKC is low} 60 1030 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 980 0 0 {name=MRSTXN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 950 0 1 {name=l61 sig_type=std_logic lab=XN}
C {lab_pin.sym} 300 980 0 0 {name=l62 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 340 1010 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 980 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {XN to VSS while CLKC is low} 380 1030 0 0 0.2 0.2 {}

T {DECP: XP high and XN low} 0 1120 0 0 0.3 0.3 {}
T {XP and XN rise together before they part, so each output needs its own side high and the other side
below the low threshold of its inverter. The NAND input sits higher than that threshold, so DECP and DECN
are never high together, and both return to zero as the reset pulls XP and XN to VSS.} 0 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1340 0 0 {name=MNXNB w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l65 sig_type=std_logic lab=XNB}
C {lab_pin.sym} -20 1340 0 0 {name=l66 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 1370 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1340 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {strong NMOS: low threshold} 60 1390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1340 0 0 {name=MPXNB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1310 0 1 {name=l69 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 300 1340 0 0 {name=l70 sig_type=std_logic lab=XN}
C {lab_pin.sym} 340 1370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1340 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {weak PMOS: low threshold} 380 1390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 1340 0 0 {name=MNADECP w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1310 0 1 {name=l73 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 620 1340 0 0 {name=l74 sig_type=std_logic lab=XP}
C {lab_pin.sym} 660 1370 0 1 {name=l75 sig_type=std_logic lab=DECPB_STACK}
C {lab_pin.sym} 660 1340 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {XP on the upper device: high threshold} 700 1390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 1340 0 0 {name=MNBDECP w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1310 0 1 {name=l77 sig_type=std_logic lab=DECPB_STACK}
C {lab_pin.sym} 940 1340 0 0 {name=l78 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 980 1370 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1340 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {NAND stack} 1020 1390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1340 0 0 {name=MPADECP w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1310 0 1 {name=l81 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 1260 1340 0 0 {name=l82 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1300 1370 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1340 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1340 1390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1340 0 0 {name=MPBDECP w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1310 0 1 {name=l85 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 1580 1340 0 0 {name=l86 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 1620 1370 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1340 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1660 1390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1920 1340 0 0 {name=MNDECP w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1310 0 1 {name=l89 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 1900 1340 0 0 {name=l90 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 1940 1370 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1340 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {DECP driver: 41 fF of register pins} 1980 1390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2240 1340 0 0 {name=MPDECP w=2u l=0.13u ng=2 as=0.68p ad=0.19p ps=5.36u pd=2.38u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1310 0 1 {name=l93 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 2220 1340 0 0 {name=l94 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 2260 1370 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 1340 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {DECP driver: 41 fF of register pins} 2300 1390 0 0 0.2 0.2 {}

T {DECN: XN high and XP low} 0 1480 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 1600 0 0 {name=MNXPB w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l97 sig_type=std_logic lab=XPB}
C {lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 1630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {matched to MNXNB} 60 1650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1600 0 0 {name=MPXPB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l101 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 300 1600 0 0 {name=l102 sig_type=std_logic lab=XP}
C {lab_pin.sym} 340 1630 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1600 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {matched to MPXNB} 380 1650 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 1600 0 0 {name=MNADECN w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l105 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 620 1600 0 0 {name=l106 sig_type=std_logic lab=XN}
C {lab_pin.sym} 660 1630 0 1 {name=l107 sig_type=std_logic lab=DECNB_STACK}
C {lab_pin.sym} 660 1600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {matched to MNADECP: same load on XP and XN} 700 1650 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 1600 0 0 {name=MNBDECN w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l109 sig_type=std_logic lab=DECNB_STACK}
C {lab_pin.sym} 940 1600 0 0 {name=l110 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 980 1630 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1600 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NAND stack} 1020 1650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1600 0 0 {name=MPADECN w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l113 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 1260 1600 0 0 {name=l114 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1300 1630 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1600 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1340 1650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1600 0 0 {name=MPBDECN w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l117 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 1580 1600 0 0 {name=l118 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1620 1630 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1600 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1660 1650 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1920 1600 0 0 {name=MNDECN w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l121 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 1900 1600 0 0 {name=l122 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 1940 1630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {DECN reaches the ready gate only} 1980 1650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2240 1600 0 0 {name=MPDECN w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l125 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 2220 1600 0 0 {name=l126 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 2260 1630 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 1600 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {DECN reaches the ready gate only} 2300 1650 0 0 0.2 0.2 {}

T {Wire load estimates} 0 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1860 0 0 {name=CWCLKB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1830 0 1 {name=l129 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 0 1890 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1860 0 0 {name=CWTAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 1830 0 1 {name=l131 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 160 1890 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1860 0 0 {name=CWMIDP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 320 1830 0 1 {name=l133 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 320 1890 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1860 0 0 {name=CWMIDN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 1830 0 1 {name=l135 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 480 1890 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1860 0 0 {name=CWXP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l137 sig_type=std_logic lab=XP}
C {lab_pin.sym} 640 1890 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1860 0 0 {name=CWXN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1830 0 1 {name=l139 sig_type=std_logic lab=XN}
C {lab_pin.sym} 800 1890 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1860 0 0 {name=CWXPB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 960 1830 0 1 {name=l141 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 960 1890 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1860 0 0 {name=CWXNB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1120 1830 0 1 {name=l143 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 1120 1890 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 1860 0 0 {name=CWDECPB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 1 {name=l145 sig_type=std_logic lab=DECPB}
C {lab_pin.sym} 1280 1890 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1860 0 0 {name=CWDECNB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1440 1830 0 1 {name=l147 sig_type=std_logic lab=DECNB}
C {lab_pin.sym} 1440 1890 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1860 0 0 {name=CWDECPB_STACK model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1600 1830 0 1 {name=l149 sig_type=std_logic lab=DECPB_STACK}
C {lab_pin.sym} 1600 1890 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1860 0 0 {name=CWDECNB_STACK model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1760 1830 0 1 {name=l151 sig_type=std_logic lab=DECNB_STACK}
C {lab_pin.sym} 1760 1890 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 1860 0 0 {name=CWDECP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 1 {name=l153 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 1920 1890 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 1860 0 0 {name=CWDECN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 1830 0 1 {name=l155 sig_type=std_logic lab=DECN}
C {lab_pin.sym} 2080 1890 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 1860 0 0 {name=CWINP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2240 1830 0 1 {name=l157 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2240 1890 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1860 0 0 {name=CWINN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1830 0 1 {name=l159 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2400 1890 0 1 {name=l160 sig_type=std_logic lab=VSS}
