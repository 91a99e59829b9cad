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
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VSS}
C {sym/nfet.sym} 200 200 0 0 {name=M1 w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=middle}
C {lab_pin.sym} 180 200 0 1 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input half of the switch: R_on} 140 245 0 0 0.25 0.25 {}
C {sym/nfet.sym} 460 200 0 0 {name=M2 w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 440 200 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=middle}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {top half: off at VGS -0.5 V in hold} 400 245 0 0 0.25 0.25 {}
C {sym/pfet.sym} 720 200 0 0 {name=M3 w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=middle}
C {lab_pin.sym} 700 200 0 1 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {middle to VDD in hold: weak} 660 245 0 0 0.25 0.25 {}
C {sym/pfet.sym} 980 200 0 0 {name=M4 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l13 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 960 200 0 1 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1000 230 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {clock inverter} 920 245 0 0 0.25 0.25 {}
C {sym/nfet.sym} 1240 200 0 0 {name=M5 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l17 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1220 200 0 1 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1260 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {clock inverter} 1180 245 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1500 200 0 0 {name=M6 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l21 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1480 200 0 1 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 200 0 0 {name=l24 sig_type=std_logic lab=boot_top}
T {boot charge in hold} 1440 245 0 0 0.25 0.25 {}
C {sym/nfet.sym} 200 400 0 0 {name=M7 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 180 400 0 1 {name=l26 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 220 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {boot bottom to VSS in hold} 140 445 0 0 0.25 0.25 {}
C {sym/pfet.sym} 460 400 0 0 {name=M8 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 440 400 0 1 {name=l30 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 480 430 0 0 {name=l31 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 480 400 0 0 {name=l32 sig_type=std_logic lab=boot_top}
T {boot top to gate in track} 400 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 720 400 0 0 {name=M9 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l33 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 700 400 0 1 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 740 430 0 0 {name=l35 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 740 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {boot bottom to input in track} 660 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 980 400 0 0 {name=M10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l37 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 960 400 0 1 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1000 430 0 0 {name=l39 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1000 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {turn-on start} 920 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 1240 400 0 0 {name=M11 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l41 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1220 400 0 1 {name=l42 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1260 430 0 0 {name=l43 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1260 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {holds M8 on near VDD input} 1180 445 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1500 400 0 0 {name=M12 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1480 400 0 1 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 430 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {M8 off in hold} 1440 445 0 0 0.25 0.25 {}
C {sym/nfet.sym} 200 600 0 0 {name=M13 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 600 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 220 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {gate pull-down cascode} 140 645 0 0 0.25 0.25 {}
C {sym/nfet.sym} 460 600 0 0 {name=M14 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l53 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 440 600 0 1 {name=l54 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 480 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {gate pull-down: turn-off speed} 400 645 0 0 0.25 0.25 {}
C {sym/pfet.sym} 720 600 0 0 {name=M15 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l57 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 700 600 0 1 {name=l58 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 740 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {cascode node at VDD in track} 660 645 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 980 600 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l61 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 980 630 0 0 {name=l62 sig_type=std_logic lab=boot_bottom}
T {boot capacitor: gate swing} 920 645 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1240 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 570 0 0 {name=l63 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1240 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l65 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1500 630 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l67 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 200 830 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 800 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l69 sig_type=std_logic lab=middle}
C {lab_pin.sym} 460 830 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l71 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 720 830 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 800 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l73 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 980 830 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 800 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 770 0 0 {name=l75 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1240 830 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l77 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1500 830 0 0 {name=l78 sig_type=std_logic lab=VSS}
