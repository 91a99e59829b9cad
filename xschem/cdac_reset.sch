v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_reset - LSB-node reset to VCM} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=RST}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=LSBP}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=LSBN}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VCM}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
C {sym/nfet.sym} 200 200 0 0 {name=M1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=LSBP}
C {lab_pin.sym} 180 200 0 1 {name=l2 sig_type=std_logic lab=RST}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {L min: the least off leakage in this kit} 140 245 0 0 0.25 0.25 {}
C {sym/nfet.sym} 460 200 0 0 {name=M2 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=LSBN}
C {lab_pin.sym} 440 200 0 1 {name=l6 sig_type=std_logic lab=RST}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {L min: the least off leakage in this kit} 400 245 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 720 200 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l9 sig_type=std_logic lab=RST}
C {lab_pin.sym} 720 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
