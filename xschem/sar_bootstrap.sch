v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_bootstrap - bootstrapped top-plate sampling switch} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {opin.sym} -200 -160 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=CLK}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VCM}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
C {sym/nfet.sym} 200 200 0 0 {name=M1 w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=middle}
C {lab_pin.sym} 180 200 0 1 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input side: leaks into middle only} 140 245 0 0 0.25 0.25 {}
C {sym/nfet.sym} 460 200 0 0 {name=M2 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 440 200 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=inner}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {plate side, stacked with M16} 400 245 0 0 0.25 0.25 {}
T {L min: longer L leaks more here} 400 265 0 0 0.25 0.25 {}
C {sym/nfet.sym} 720 200 0 0 {name=M16 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=inner}
C {lab_pin.sym} 700 200 0 1 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=middle}
C {lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {stack: 0.43 nA at ff, 70 C, VGS 0, VDS 0.66 V} 660 245 0 0 0.25 0.25 {}
C {sym/nfet.sym} 980 200 0 0 {name=M3 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l13 sig_type=std_logic lab=middle}
C {lab_pin.sym} 960 200 0 1 {name=l14 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1000 230 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {middle to VCM once the gate is down} 920 245 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1240 200 0 0 {name=M6 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l17 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1220 200 0 1 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1260 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 200 0 0 {name=l20 sig_type=std_logic lab=boot_top}
T {boot charge in hold} 1180 245 0 0 0.25 0.25 {}
C {sym/pfet.sym} 200 400 0 0 {name=M4 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l21 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 180 400 0 1 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 430 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {clock inverter} 140 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 460 400 0 0 {name=M5 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l25 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 440 400 0 1 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 480 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {clock inverter} 400 445 0 0 0.25 0.25 {}
C {sym/pfet.sym} 720 400 0 0 {name=M17 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l29 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 700 400 0 1 {name=l30 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 740 430 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {late clock: M8 on after M14 is off} 660 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 980 400 0 0 {name=M18 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l33 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 960 400 0 1 {name=l34 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1000 430 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {late clock} 920 445 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1240 400 0 0 {name=M19 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l37 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1220 400 0 1 {name=l38 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 1260 430 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {late hold: weak pull-up, slow rise on C14} 1180 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 1500 400 0 0 {name=M20 w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l41 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1480 400 0 1 {name=l42 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 1520 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {late hold} 1440 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 200 600 0 0 {name=M7 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l45 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 180 600 0 1 {name=l46 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 220 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {turn-off step 1: gate falls to about VDD} 140 645 0 0 0.25 0.25 {}
C {sym/nfet.sym} 460 600 0 0 {name=M21 w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l49 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 440 600 0 1 {name=l50 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 480 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {holds boot bottom until M9 takes it} 400 645 0 0 0.25 0.25 {}
C {sym/pfet.sym} 720 600 0 0 {name=M8 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l53 sig_type=std_logic lab=gate}
C {lab_pin.sym} 700 600 0 1 {name=l54 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 740 630 0 0 {name=l55 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 740 600 0 0 {name=l56 sig_type=std_logic lab=boot_top}
T {boot top to gate: follows M7 without lag} 660 645 0 0 0.25 0.25 {}
C {sym/nfet.sym} 980 600 0 0 {name=M9 w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l57 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 960 600 0 1 {name=l58 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1000 630 0 0 {name=l59 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1000 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {boot bottom to input: weak, so step 1} 920 645 0 0 0.25 0.25 {}
T {draws little from the input} 920 665 0 0 0.25 0.25 {}
C {sym/nfet.sym} 1240 600 0 0 {name=M10 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l61 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1220 600 0 1 {name=l62 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 1260 630 0 0 {name=l63 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1260 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {turn-on start} 1180 645 0 0 0.25 0.25 {}
C {sym/nfet.sym} 1500 600 0 0 {name=M11 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l65 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1480 600 0 1 {name=l66 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 630 0 0 {name=l67 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1520 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {holds M8 on near VDD input} 1440 645 0 0 0.25 0.25 {}
C {sym/pfet.sym} 200 800 0 0 {name=M12 w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l69 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 180 800 0 1 {name=l70 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 220 830 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {M8 off in hold: loses to M11 until the gate falls} 140 845 0 0 0.25 0.25 {}
C {sym/nfet.sym} 460 800 0 0 {name=M13 w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l73 sig_type=std_logic lab=gate}
C {lab_pin.sym} 440 800 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 830 0 0 {name=l75 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 480 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {gate pull-down cascode: wide, node stays up} 400 845 0 0 0.25 0.25 {}
C {sym/nfet.sym} 720 800 0 0 {name=M14 w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l77 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 700 800 0 1 {name=l78 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 740 830 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {gate pull-down: weak, so the cascode node stays up} 660 845 0 0 0.25 0.25 {}
C {sym/pfet.sym} 980 800 0 0 {name=M15 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l81 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 960 800 0 1 {name=l82 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1000 830 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 800 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {cascode node at VDD in track} 920 845 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1240 800 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 770 0 0 {name=l85 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1240 830 0 0 {name=l86 sig_type=std_logic lab=boot_bottom}
T {boot capacitor: boost near VDD} 1180 845 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l87 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 1030 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 1000 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l89 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 460 1030 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l91 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 720 1030 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1000 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l93 sig_type=std_logic lab=middle}
C {lab_pin.sym} 980 1030 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1000 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 970 0 0 {name=l95 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1240 1030 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l97 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1500 1030 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l99 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 200 1230 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 1200 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l101 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 460 1230 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l103 sig_type=std_logic lab=inner}
C {lab_pin.sym} 720 1230 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1200 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l105 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 980 1230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1200 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 0 {name=l107 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1240 1230 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l109 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1500 1230 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=C14 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l115 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1500 1430 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {late hold ramp: M3 only after the gate is down} 1440 1445 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=C15 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l117 sig_type=std_logic lab=middle}
C {lab_pin.sym} 200 1430 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {middle: damps the gate's push at turn-on} 140 1445 0 0 0.25 0.25 {}
