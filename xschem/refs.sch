v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSUB}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -400 -480 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=IB1}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=IB2}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=MD L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l1 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -120 150 0 0 {name=l2 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -80 180 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -80 150 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MC L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 sig_type=std_logic lab=VC}
C {lab_pin.sym} 80 150 0 0 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 120 180 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 150 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MI2 L=1 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=VC}
C {lab_pin.sym} 320 180 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MI1 L=2 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 520 180 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 150 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MA1 L=2 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l17 sig_type=std_logic lab=ya}
C {lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 180 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 150 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MB1 L=2 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l21 sig_type=std_logic lab=yb}
C {lab_pin.sym} 880 150 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 180 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 150 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MK1 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 150 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1120 180 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 150 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MA2 L=1 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l29 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 1280 150 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1320 180 0 1 {name=l31 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1320 150 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MB2 L=1 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l33 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1480 150 0 0 {name=l34 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1520 180 0 1 {name=l35 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 150 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MPD L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -120 -100 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -70 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -100 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPC L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -100 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -70 0 1 {name=l43 sig_type=std_logic lab=VC}
C {lab_pin.sym} 120 -100 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=MU L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -120 400 0 0 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -80 430 0 1 {name=l47 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -80 400 0 1 {name=l48 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 650 0 0 {name=CDH model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 620 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 680 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 650 0 0 {name=CDL model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 620 0 0 {name=l51 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 100 680 0 0 {name=l52 sig_type=std_logic lab=VSSA}
T {Drawn by python -m borlap.blocks.schematic from the tables of borlap/blocks/refs.py} -600 -1300 0 0 0.4 0.4 {}
