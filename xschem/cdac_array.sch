v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_array - both CDAC sides, split array} -400 -600 0 0 0.4 0.4 {}
T {Cu 3.6 um square: 20.0 fF. Ca 3.73 um square: 21.5 fF, set on the extracted layout. Dummy bottom at VCM.} -400 -560 0 0 0.3 0.3 {}
T {Instance arrays with m=1: every unit is its own cap_cmim in the netlist and draws its own mismatch.} -400 -530 0 0 0.3 0.3 {}
T {Wire loads come from the extracted layout. VSS holds the ring of shorted dummies.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -200 -370 0 0 {name=p1 lab=TOPP}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=TOPN}
C {iopin.sym} -200 -310 0 0 {name=p3 lab=LSBP}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=LSBN}
C {iopin.sym} -200 -250 0 0 {name=p5 lab=BP1}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=BP2}
C {iopin.sym} -200 -190 0 0 {name=p7 lab=BP3}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=BP4}
C {iopin.sym} -200 -130 0 0 {name=p9 lab=BP5}
C {iopin.sym} -200 -100 0 0 {name=p10 lab=BP6}
C {iopin.sym} -200 -70 0 0 {name=p11 lab=BP7}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=BP8}
C {iopin.sym} -200 -10 0 0 {name=p13 lab=BP9}
C {iopin.sym} -200 20 0 0 {name=p14 lab=BP10}
C {iopin.sym} -200 50 0 0 {name=p15 lab=BP11}
C {iopin.sym} -200 80 0 0 {name=p16 lab=BN1}
C {iopin.sym} -200 110 0 0 {name=p17 lab=BN2}
C {iopin.sym} -200 140 0 0 {name=p18 lab=BN3}
C {iopin.sym} -200 170 0 0 {name=p19 lab=BN4}
C {iopin.sym} -200 200 0 0 {name=p20 lab=BN5}
C {iopin.sym} -200 230 0 0 {name=p21 lab=BN6}
C {iopin.sym} -200 260 0 0 {name=p22 lab=BN7}
C {iopin.sym} -200 290 0 0 {name=p23 lab=BN8}
C {iopin.sym} -200 320 0 0 {name=p24 lab=BN9}
C {iopin.sym} -200 350 0 0 {name=p25 lab=BN10}
C {iopin.sym} -200 380 0 0 {name=p26 lab=BN11}
C {iopin.sym} -200 410 0 0 {name=p27 lab=VCM}
C {iopin.sym} -200 440 0 0 {name=p28 lab=VSS}
T {Side P: MSB groups C1 to C7 on TOPP} 150 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CP1[12:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=TOPP*12}
C {lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=BP1*12}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CP2[7:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l3 sig_type=std_logic lab=TOPP*7}
C {lab_pin.sym} 360 230 0 0 {name=l4 sig_type=std_logic lab=BP2*7}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CP3[4:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=TOPP*4}
C {lab_pin.sym} 520 230 0 0 {name=l6 sig_type=std_logic lab=BP3*4}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=CP4[3:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l7 sig_type=std_logic lab=TOPP*3}
C {lab_pin.sym} 680 230 0 0 {name=l8 sig_type=std_logic lab=BP4*3}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CP5[2:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l9 sig_type=std_logic lab=TOPP*2}
C {lab_pin.sym} 840 230 0 0 {name=l10 sig_type=std_logic lab=BP5*2}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CP6[2:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l11 sig_type=std_logic lab=TOPP*2}
C {lab_pin.sym} 1000 230 0 0 {name=l12 sig_type=std_logic lab=BP6*2}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=CP7 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l13 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1160 230 0 0 {name=l14 sig_type=std_logic lab=BP7}
T {Side P: LSB groups C8 to C11, dummy and Ca on LSBP} 150 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CP8[8:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l15 sig_type=std_logic lab=LSBP*8}
C {lab_pin.sym} 200 530 0 0 {name=l16 sig_type=std_logic lab=BP8*8}
C {sg13g2_pr/cap_cmim.sym} 360 500 0 0 {name=CP9[4:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=l17 sig_type=std_logic lab=LSBP*4}
C {lab_pin.sym} 360 530 0 0 {name=l18 sig_type=std_logic lab=BP9*4}
C {sg13g2_pr/cap_cmim.sym} 520 500 0 0 {name=CP10[2:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l19 sig_type=std_logic lab=LSBP*2}
C {lab_pin.sym} 520 530 0 0 {name=l20 sig_type=std_logic lab=BP10*2}
C {sg13g2_pr/cap_cmim.sym} 680 500 0 0 {name=CP11 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 470 0 0 {name=l21 sig_type=std_logic lab=LSBP}
C {lab_pin.sym} 680 530 0 0 {name=l22 sig_type=std_logic lab=BP11}
C {sg13g2_pr/cap_cmim.sym} 840 500 0 0 {name=CPDUMMY model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l23 sig_type=std_logic lab=LSBP}
C {lab_pin.sym} 840 530 0 0 {name=l24 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CPBRIDGE model=cap_cmim w=3.73e-6 l=3.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l25 sig_type=std_logic lab=LSBP}
C {lab_pin.sym} 1000 530 0 0 {name=l26 sig_type=std_logic lab=TOPP}
T {Side N: MSB groups C1 to C7 on TOPN} 150 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CN1[12:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l53 sig_type=std_logic lab=TOPN*12}
C {lab_pin.sym} 200 1230 0 0 {name=l54 sig_type=std_logic lab=BN1*12}
C {sg13g2_pr/cap_cmim.sym} 360 1200 0 0 {name=CN2[7:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l55 sig_type=std_logic lab=TOPN*7}
C {lab_pin.sym} 360 1230 0 0 {name=l56 sig_type=std_logic lab=BN2*7}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=CN3[4:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l57 sig_type=std_logic lab=TOPN*4}
C {lab_pin.sym} 520 1230 0 0 {name=l58 sig_type=std_logic lab=BN3*4}
C {sg13g2_pr/cap_cmim.sym} 680 1200 0 0 {name=CN4[3:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l59 sig_type=std_logic lab=TOPN*3}
C {lab_pin.sym} 680 1230 0 0 {name=l60 sig_type=std_logic lab=BN4*3}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CN5[2:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l61 sig_type=std_logic lab=TOPN*2}
C {lab_pin.sym} 840 1230 0 0 {name=l62 sig_type=std_logic lab=BN5*2}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CN6[2:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l63 sig_type=std_logic lab=TOPN*2}
C {lab_pin.sym} 1000 1230 0 0 {name=l64 sig_type=std_logic lab=BN6*2}
C {sg13g2_pr/cap_cmim.sym} 1160 1200 0 0 {name=CN7 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l65 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1160 1230 0 0 {name=l66 sig_type=std_logic lab=BN7}
T {Side N: LSB groups C8 to C11, dummy and Ca on LSBN} 150 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=CN8[8:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l67 sig_type=std_logic lab=LSBN*8}
C {lab_pin.sym} 200 1530 0 0 {name=l68 sig_type=std_logic lab=BN8*8}
C {sg13g2_pr/cap_cmim.sym} 360 1500 0 0 {name=CN9[4:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1470 0 0 {name=l69 sig_type=std_logic lab=LSBN*4}
C {lab_pin.sym} 360 1530 0 0 {name=l70 sig_type=std_logic lab=BN9*4}
C {sg13g2_pr/cap_cmim.sym} 520 1500 0 0 {name=CN10[2:1] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l71 sig_type=std_logic lab=LSBN*2}
C {lab_pin.sym} 520 1530 0 0 {name=l72 sig_type=std_logic lab=BN10*2}
C {sg13g2_pr/cap_cmim.sym} 680 1500 0 0 {name=CN11 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 1470 0 0 {name=l73 sig_type=std_logic lab=LSBN}
C {lab_pin.sym} 680 1530 0 0 {name=l74 sig_type=std_logic lab=BN11}
C {sg13g2_pr/cap_cmim.sym} 840 1500 0 0 {name=CNDUMMY model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1470 0 0 {name=l75 sig_type=std_logic lab=LSBN}
C {lab_pin.sym} 840 1530 0 0 {name=l76 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CNBRIDGE model=cap_cmim w=3.73e-6 l=3.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l77 sig_type=std_logic lab=LSBN}
C {lab_pin.sym} 1000 1530 0 0 {name=l78 sig_type=std_logic lab=TOPN}
