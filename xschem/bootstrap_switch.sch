v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSUB}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=PHI}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=PHIB}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=MS L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -120 150 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} -80 180 0 1 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} -80 150 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 sig_type=std_logic lab=CB}
C {lab_pin.sym} 80 150 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 180 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 150 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MCB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l9 sig_type=std_logic lab=CB}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 320 180 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MPL1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 520 180 0 1 {name=l15 sig_type=std_logic lab=CB}
C {lab_pin.sym} 520 150 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MPL2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} 720 180 0 1 {name=l19 sig_type=std_logic lab=CB}
C {lab_pin.sym} 720 150 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MOC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l21 sig_type=std_logic lab=G}
C {lab_pin.sym} 880 150 0 0 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 180 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 150 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 1080 150 0 0 {name=l26 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 1120 180 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 150 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {island_w0p42_l0p15_f1_n3.sym} 200 -300 0 0 {name=XI}
C {lab_pin.sym} 100 -380 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 -360 0 0 {name=l30 sig_type=std_logic lab=G}
C {lab_pin.sym} 100 -340 0 0 {name=l31 sig_type=std_logic lab=CT}
C {lab_pin.sym} 100 -320 0 0 {name=l32 sig_type=std_logic lab=G}
C {lab_pin.sym} 100 -300 0 0 {name=l33 sig_type=std_logic lab=PG}
C {lab_pin.sym} 100 -280 0 0 {name=l34 sig_type=std_logic lab=CT}
C {lab_pin.sym} 100 -260 0 0 {name=l35 sig_type=std_logic lab=PG}
C {lab_pin.sym} 100 -240 0 0 {name=l36 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 100 -220 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 -300 0 1 {name=l38 sig_type=std_logic lab=CT}
C {lab_pin.sym} 200 -170 0 1 {name=l39 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CBST model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l40 sig_type=std_logic lab=CT}
C {lab_pin.sym} 600 -270 0 0 {name=l41 sig_type=std_logic lab=CB}
