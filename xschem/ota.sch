v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -450 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=CMFB}
C {opin.sym} -400 -390 0 0 {name=p8 lab=VBCM}
C {opin.sym} -400 -360 0 0 {name=p9 lab=VCMI}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=IBIAS}
C {diff_pair_pfet_w8p75_l1p0_f8_abba_baab.sym} -100 -400 0 0 {name=XIN}
C {lab_pin.sym} 0 -410 0 1 {name=l1 sig_type=std_logic lab=x1a}
C {lab_pin.sym} 0 -390 0 1 {name=l2 sig_type=std_logic lab=x1b}
C {lab_pin.sym} -200 -420 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -200 -400 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} -200 -380 0 0 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} -100 -330 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {diff_pair_nfet_w3p5_l2p0_f4_abba.sym} 220 -400 0 0 {name=XLD}
C {lab_pin.sym} 320 -410 0 1 {name=l7 sig_type=std_logic lab=x1a}
C {lab_pin.sym} 320 -390 0 1 {name=l8 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 120 -420 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 -400 0 0 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 -380 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 -330 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {diff_pair_nfet_w5p0_l0p5_f4_abba.sym} 540 -400 0 0 {name=XCS}
C {lab_pin.sym} 640 -410 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 -390 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 -420 0 0 {name=l15 sig_type=std_logic lab=x1a}
C {lab_pin.sym} 440 -400 0 0 {name=l16 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 440 -380 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 -330 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {diff_pair_pfet_w10p0_l1p0_f4_abba.sym} 860 -400 0 0 {name=XFX}
C {lab_pin.sym} 960 -410 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 960 -390 0 1 {name=l20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 760 -420 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 760 -400 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 760 -380 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 -330 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {diff_pair_pfet_w10p0_l1p0_f4_abba.sym} 1180 -400 0 0 {name=XCM}
C {lab_pin.sym} 1280 -410 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1280 -390 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 -420 0 0 {name=l27 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1080 -400 0 0 {name=l28 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1080 -380 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 -330 0 0 {name=l30 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MT L=1 W=7.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -120 -100 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -80 -70 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} -80 -100 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MB1 L=1 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -100 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -70 0 1 {name=l37 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -100 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MTR L=1 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -100 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 -70 0 1 {name=l41 sig_type=std_logic lab=sr2}
C {lab_pin.sym} 320 -100 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPB L=1 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -100 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 520 -70 0 1 {name=l45 sig_type=std_logic lab=vb}
C {lab_pin.sym} 520 -100 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MIR L=1 W=8.75 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l47 sig_type=std_logic lab=sr2}
C {lab_pin.sym} 680 -100 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 -70 0 1 {name=l49 sig_type=std_logic lab=gr}
C {lab_pin.sym} 720 -100 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPR L=1 W=8.75 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l51 sig_type=std_logic lab=sr}
C {lab_pin.sym} 880 -100 0 0 {name=l52 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 920 -70 0 1 {name=l53 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 920 -100 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MH L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 -100 0 0 {name=l56 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1120 -70 0 1 {name=l57 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1120 -100 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M6R L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 -100 0 0 {name=l60 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 -70 0 1 {name=l61 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1320 -100 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M7R L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 -100 0 0 {name=l64 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1520 -70 0 1 {name=l65 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1520 -100 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=M3R L=2 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l67 sig_type=std_logic lab=gr}
C {lab_pin.sym} -120 150 0 0 {name=l68 sig_type=std_logic lab=gr}
C {lab_pin.sym} -80 180 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -80 150 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MSR L=2 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l71 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 80 150 0 0 {name=l72 sig_type=std_logic lab=gr}
C {lab_pin.sym} 120 180 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 150 0 1 {name=l74 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M5R L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l75 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 280 150 0 0 {name=l76 sig_type=std_logic lab=gr}
C {lab_pin.sym} 320 180 0 1 {name=l77 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 150 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MAB L=2 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l79 sig_type=std_logic lab=va}
C {lab_pin.sym} 480 150 0 0 {name=l80 sig_type=std_logic lab=va}
C {lab_pin.sym} 520 180 0 1 {name=l81 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 150 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MBB L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l83 sig_type=std_logic lab=vb}
C {lab_pin.sym} 680 150 0 0 {name=l84 sig_type=std_logic lab=vb}
C {lab_pin.sym} 720 180 0 1 {name=l85 sig_type=std_logic lab=va}
C {lab_pin.sym} 720 150 0 1 {name=l86 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MRA L=6.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l87 sig_type=std_logic lab=x1a}
C {lab_pin.sym} 880 150 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 180 0 1 {name=l89 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 150 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MRB L=6.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l91 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 1080 150 0 0 {name=l92 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 180 0 1 {name=l93 sig_type=std_logic lab=g}
C {lab_pin.sym} 1120 150 0 1 {name=l94 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MZA L=0.5 W=11 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l95 sig_type=std_logic lab=x1a}
C {lab_pin.sym} 1280 150 0 0 {name=l96 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1320 180 0 1 {name=l97 sig_type=std_logic lab=za}
C {lab_pin.sym} 1320 150 0 1 {name=l98 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MZB L=0.5 W=11 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l99 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 1480 150 0 0 {name=l100 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1520 180 0 1 {name=l101 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1520 150 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=CCA model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l103 sig_type=std_logic lab=za}
C {lab_pin.sym} 1700 -70 0 0 {name=l104 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -100 0 0 {name=CCB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1850 -130 0 0 {name=l105 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1850 -70 0 0 {name=l106 sig_type=std_logic lab=OUTN}
