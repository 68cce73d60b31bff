v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=PHI2B}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=Y}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=YB}
C {opin.sym} -400 -450 0 0 {name=p6 lab=D1}
C {opin.sym} -400 -420 0 0 {name=p7 lab=D1B}
C {opin.sym} -400 -390 0 0 {name=p8 lab=D0}
C {opin.sym} -400 -360 0 0 {name=p9 lab=D0B}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=O1NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -120 150 0 0 {name=l2 sig_type=std_logic lab=YB}
C {lab_pin.sym} -80 180 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -80 150 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=O1NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 sig_type=std_logic lab=D1}
C {lab_pin.sym} 80 150 0 0 {name=l6 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 120 180 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 150 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=I1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l9 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 180 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=O0NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 sig_type=std_logic lab=D0}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 180 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 150 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=O0NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l17 sig_type=std_logic lab=D0}
C {lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 720 180 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 150 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=I0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l21 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 880 150 0 0 {name=l22 sig_type=std_logic lab=D0}
C {lab_pin.sym} 920 180 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 150 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=O1PA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -120 -100 0 0 {name=l26 sig_type=std_logic lab=YB}
C {lab_pin.sym} -80 -70 0 1 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} -80 -100 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=O1PB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 -100 0 0 {name=l30 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 120 -70 0 1 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 -100 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=I1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -100 0 0 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 -70 0 1 {name=l35 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 320 -100 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=O0PA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -100 0 0 {name=l38 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 -70 0 1 {name=l39 sig_type=std_logic lab=s0}
C {lab_pin.sym} 520 -100 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=O0PB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l41 sig_type=std_logic lab=s0}
C {lab_pin.sym} 680 -100 0 0 {name=l42 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 720 -70 0 1 {name=l43 sig_type=std_logic lab=D0}
C {lab_pin.sym} 720 -100 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=I0P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -100 0 0 {name=l46 sig_type=std_logic lab=D0}
C {lab_pin.sym} 920 -70 0 1 {name=l47 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 920 -100 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {Drawn by python -m borlap.blocks.schematic from the tables of borlap/blocks/dacdrive.py} -600 -1300 0 0 0.4 0.4 {}
