v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -510 0 0 {name=p4 lab=PHI1}
C {opin.sym} -400 -480 0 0 {name=p5 lab=PHI1B}
C {opin.sym} -400 -450 0 0 {name=p6 lab=PHI1E}
C {opin.sym} -400 -420 0 0 {name=p7 lab=PHI1DB}
C {opin.sym} -400 -390 0 0 {name=p8 lab=PHI2}
C {opin.sym} -400 -360 0 0 {name=p9 lab=PHI2B}
C {opin.sym} -400 -330 0 0 {name=p10 lab=PHI2E}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=IN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -120 150 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 180 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -80 150 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=R1NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 150 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 120 180 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 150 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=R1NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 320 180 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=A1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 180 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 150 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=E1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l17 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 720 180 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 150 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=C1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l21 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 880 150 0 0 {name=l22 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 920 180 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 150 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=D1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l25 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1080 150 0 0 {name=l26 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1120 180 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 150 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=R2NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 150 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1320 180 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 150 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=R2NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 150 0 0 {name=l34 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1520 180 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 150 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=A2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l37 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1680 150 0 0 {name=l38 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 180 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1720 150 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=E2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l41 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 1880 150 0 0 {name=l42 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1920 180 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1920 150 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=C2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l45 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 2080 150 0 0 {name=l46 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 2120 180 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 150 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=D2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l49 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2280 150 0 0 {name=l50 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 2320 180 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2320 150 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=HN L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=l53 sig_type=std_logic lab=PHI1DB}
C {lab_pin.sym} 2480 150 0 0 {name=l54 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2520 180 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2520 150 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=IP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -120 -100 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 -70 0 1 {name=l59 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -80 -100 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=R1PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -100 0 0 {name=l62 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 120 -70 0 1 {name=l63 sig_type=std_logic lab=r1m}
C {lab_pin.sym} 120 -100 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=R1PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l65 sig_type=std_logic lab=r1m}
C {lab_pin.sym} 280 -100 0 0 {name=l66 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 320 -70 0 1 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -100 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=A1P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -100 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 -70 0 1 {name=l71 sig_type=std_logic lab=a1}
C {lab_pin.sym} 520 -100 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=E1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=l74 sig_type=std_logic lab=a1}
C {lab_pin.sym} 720 -70 0 1 {name=l75 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 720 -100 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=C1P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -100 0 0 {name=l78 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 920 -70 0 1 {name=l79 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 920 -100 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=D1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 -100 0 0 {name=l82 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1120 -70 0 1 {name=l83 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1120 -100 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=R2PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 -100 0 0 {name=l86 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1320 -70 0 1 {name=l87 sig_type=std_logic lab=r2m}
C {lab_pin.sym} 1320 -100 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=R2PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l89 sig_type=std_logic lab=r2m}
C {lab_pin.sym} 1480 -100 0 0 {name=l90 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1520 -70 0 1 {name=l91 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1520 -100 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=A2P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 -100 0 0 {name=l94 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 -70 0 1 {name=l95 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1720 -100 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=E2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1880 -100 0 0 {name=l98 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1920 -70 0 1 {name=l99 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 1920 -100 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=C2P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 -100 0 0 {name=l102 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 2120 -70 0 1 {name=l103 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 2120 -100 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=D2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2280 -100 0 0 {name=l106 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 2320 -70 0 1 {name=l107 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2320 -100 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=HP L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2480 -100 0 0 {name=l110 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2520 -70 0 1 {name=l111 sig_type=std_logic lab=PHI1DB}
C {lab_pin.sym} 2520 -100 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 650 0 0 {name=CD1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 620 0 0 {name=l113 sig_type=std_logic lab=a1}
C {lab_pin.sym} -100 680 0 0 {name=l114 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 650 0 0 {name=CD2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 620 0 0 {name=l115 sig_type=std_logic lab=a2}
C {lab_pin.sym} 100 680 0 0 {name=l116 sig_type=std_logic lab=VSSA}
T {Drawn by python -m borlap.blocks.schematic from the tables of borlap/blocks/clkgen.py} -600 -1300 0 0 0.4 0.4 {}
