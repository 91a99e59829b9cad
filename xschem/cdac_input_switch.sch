v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_input_switch - bottom-plate driver with an input path} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=UP}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=DN}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=BOT}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VREFP}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VCM}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -200 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 80 0 0 {name=p8 lab=VSS}
C {ipin.sym} -200 120 0 0 {name=p9 lab=SAMPLE}
C {iopin.sym} -200 160 0 0 {name=p10 lab=VIN}
T {UP and DN serve as rails of M9, M13 and M14: the input that is low sinks the gate charge.
Both inputs high select VCM, with VREFP held off by M7 and VREFN by M11.} -400 -330 0 0 0.25 0.25 {}
T {Plate switches} 140 100 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 200 0 0 {name=M1 w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 180 200 0 1 {name=l2 sig_type=std_logic lab=vrefp_gate}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {VREFP: MSB settling at slow} 140 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 200 0 0 {name=M2 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 580 200 0 1 {name=l6 sig_type=std_logic lab=vrefn_gate}
C {lab_pin.sym} 620 230 0 0 {name=l7 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 620 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {VREFN: MSB settling at slow} 540 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 200 0 0 {name=M3 w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l9 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 980 200 0 1 {name=l10 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 1020 230 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {VCM: NMOS alone, no device left for a PMOS half.
8u holds the idle plates at VCM in the MSB cycle at slow.} 940 245 0 0 0.2 0.2 {}
T {DN inverse, loaded by M7 and M10 only} 140 350 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 450 0 0 {name=M4 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l13 sig_type=std_logic lab=down_bar}
C {lab_pin.sym} 180 450 0 1 {name=l14 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 480 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 450 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 600 450 0 0 {name=M5 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l17 sig_type=std_logic lab=down_bar}
C {lab_pin.sym} 580 450 0 1 {name=l18 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 480 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {VREFP gate: low only for UP high, DN low and the VCM gate low} 140 600 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 700 0 0 {name=M6 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l21 sig_type=std_logic lab=vrefp_gate}
C {lab_pin.sym} 180 700 0 1 {name=l22 sig_type=std_logic lab=UP}
C {lab_pin.sym} 220 730 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 700 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {1u: VREFP off first when UP falls} 140 745 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 700 0 0 {name=M7 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l25 sig_type=std_logic lab=vrefp_gate}
C {lab_pin.sym} 580 700 0 1 {name=l26 sig_type=std_logic lab=down_bar}
C {lab_pin.sym} 620 730 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 700 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {holds VREFP off with both inputs high} 540 745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 700 0 0 {name=M8 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l29 sig_type=std_logic lab=vrefp_gate}
C {lab_pin.sym} 980 700 0 1 {name=l30 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1020 730 0 0 {name=l31 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 1020 700 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {source on the VCM gate: VREFP turns on
only behind the falling VCM gate} 940 745 0 0 0.2 0.2 {}
T {VREFN gate: high only for DN high, UP low and the VCM gate low} 140 850 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 950 0 0 {name=M9 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 0 {name=l33 sig_type=std_logic lab=vrefn_gate}
C {lab_pin.sym} 180 950 0 1 {name=l34 sig_type=std_logic lab=UP}
C {lab_pin.sym} 220 980 0 0 {name=l35 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 950 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {0.5u: loses to M11 until the VCM gate is low} 140 995 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 950 0 0 {name=M10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 0 {name=l37 sig_type=std_logic lab=vrefn_gate}
C {lab_pin.sym} 580 950 0 1 {name=l38 sig_type=std_logic lab=down_bar}
C {lab_pin.sym} 620 980 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 950 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {VREFN off soon after DN falls} 540 995 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 950 0 0 {name=M11 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 920 0 0 {name=l41 sig_type=std_logic lab=vrefn_gate}
C {lab_pin.sym} 980 950 0 1 {name=l42 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 1020 980 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 950 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {1u: VREFN held off while the VCM gate is high} 940 995 0 0 0.2 0.2 {}
T {VCM gate: high only with the VREFP gate high and the VREFN gate low} 140 1100 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 1200 0 0 {name=M12 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l45 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 180 1200 0 1 {name=l46 sig_type=std_logic lab=vrefn_gate}
C {lab_pin.sym} 220 1230 0 0 {name=l47 sig_type=std_logic lab=vcm_pull}
C {lab_pin.sym} 220 1200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {0.3u: VCM on last, and a weak fight for M13, M14} 140 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1200 0 0 {name=M13 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l49 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 580 1200 0 1 {name=l50 sig_type=std_logic lab=UP}
C {lab_pin.sym} 620 1230 0 0 {name=l51 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 1200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {VCM off as UP rises, into DN} 540 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 1200 0 0 {name=M14 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l53 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 980 1200 0 1 {name=l54 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 1230 0 0 {name=l55 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1020 1200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {2u: VCM off as DN rises, into UP,
before M11 lets the VREFN gate rise} 940 1245 0 0 0.2 0.2 {}
T {VCM path held off while sampling} 140 1650 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 1750 0 0 {name=M15 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1720 0 0 {name=l67 sig_type=std_logic lab=vcm_pull}
C {lab_pin.sym} 180 1750 0 1 {name=l68 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 220 1780 0 0 {name=l69 sig_type=std_logic lab=vrefp_gate}
C {lab_pin.sym} 220 1750 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {cuts M12, so M16 draws no current} 140 1795 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1750 0 0 {name=M16 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l71 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 580 1750 0 1 {name=l72 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 620 1780 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1750 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {VCM gate low before the input path opens} 540 1795 0 0 0.2 0.2 {}
T {Input path gate: high only for SAMPLE high, UP and DN low} 140 1900 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 2000 0 0 {name=M17 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l75 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 180 2000 0 1 {name=l76 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 220 2030 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2000 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 600 2000 0 0 {name=M18 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l79 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 580 2000 0 1 {name=l80 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 620 2030 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2000 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 200 2150 0 0 {name=M19 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2120 0 0 {name=l83 sig_type=std_logic lab=nor_a}
C {lab_pin.sym} 180 2150 0 1 {name=l84 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 220 2180 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2150 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 600 2150 0 0 {name=M20 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2120 0 0 {name=l87 sig_type=std_logic lab=nor_b}
C {lab_pin.sym} 580 2150 0 1 {name=l88 sig_type=std_logic lab=UP}
C {lab_pin.sym} 620 2180 0 0 {name=l89 sig_type=std_logic lab=nor_a}
C {lab_pin.sym} 620 2150 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1000 2150 0 0 {name=M21 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2120 0 0 {name=l91 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 980 2150 0 1 {name=l92 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 2180 0 0 {name=l93 sig_type=std_logic lab=nor_b}
C {lab_pin.sym} 1020 2150 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {three in series: the path opens slowly, which is harmless} 140 2195 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 2300 0 0 {name=M22 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l95 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 180 2300 0 1 {name=l96 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 220 2330 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2300 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 600 2300 0 0 {name=M23 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=l99 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 580 2300 0 1 {name=l100 sig_type=std_logic lab=UP}
C {lab_pin.sym} 620 2330 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2300 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1000 2300 0 0 {name=M24 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l103 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 980 2300 0 1 {name=l104 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 2330 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2300 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {path closes one gate after SAMPLE falls or a reference is chosen} 140 2345 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 2450 0 0 {name=M25 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2420 0 0 {name=l107 sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 180 2450 0 1 {name=l108 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 220 2480 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2450 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 600 2450 0 0 {name=M26 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2420 0 0 {name=l111 sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 580 2450 0 1 {name=l112 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 620 2480 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2450 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {Input path} 140 2550 0 0 0.3 0.3 {}
C {sym/nfet.sym} 200 2650 0 0 {name=M27 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2620 0 0 {name=l115 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 180 2650 0 1 {name=l116 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 220 2680 0 0 {name=l117 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 2650 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 600 2650 0 0 {name=M28 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2620 0 0 {name=l119 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 580 2650 0 1 {name=l120 sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 620 2680 0 0 {name=l121 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 2650 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {transmission gate: the input spans 0 to 1.0 V at a supply of 1.08 V.
Its lag only delays the sample, by about a tenth of its time constant.} 140 2695 0 0 0.2 0.2 {}
T {Wire loads} 140 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 1450 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1420 0 0 {name=l57 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 200 1480 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1450 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 320 1420 0 0 {name=l59 sig_type=std_logic lab=vrefp_gate}
C {lab_pin.sym} 320 1480 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 1450 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 440 1420 0 0 {name=l61 sig_type=std_logic lab=vrefn_gate}
C {lab_pin.sym} 440 1480 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 1450 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 560 1420 0 0 {name=l63 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 560 1480 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1450 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 680 1420 0 0 {name=l65 sig_type=std_logic lab=down_bar}
C {lab_pin.sym} 680 1480 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1450 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 1420 0 0 {name=l123 sig_type=std_logic lab=vcm_pull}
C {lab_pin.sym} 800 1480 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 1450 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 920 1420 0 0 {name=l125 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 920 1480 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1450 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 1420 0 0 {name=l127 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 1040 1480 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 1450 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1160 1420 0 0 {name=l129 sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 1160 1480 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {1f on the VCM gate: it runs along the four fingers of M3} 140 1520 0 0 0.2 0.2 {}
