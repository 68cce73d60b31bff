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
C {ipin.sym} -400 -480 0 0 {name=p5 lab=STROBE}
C {opin.sym} -400 -450 0 0 {name=p6 lab=Y}
C {opin.sym} -400 -420 0 0 {name=p7 lab=YB}
C {opin.sym} -400 -390 0 0 {name=p8 lab=DOUT}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=ML L=2.75 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 150 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -80 180 0 1 {name=l3 sig_type=std_logic lab=foot}
C {lab_pin.sym} -80 150 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 sig_type=std_logic lab=foot}
C {lab_pin.sym} 80 150 0 0 {name=l6 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 120 180 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 150 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MIP L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l9 sig_type=std_logic lab=xp}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 180 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MIN L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 sig_type=std_logic lab=xn}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 180 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 150 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l17 sig_type=std_logic lab=lp}
C {lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 180 0 1 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 720 150 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l21 sig_type=std_logic lab=ln}
C {lab_pin.sym} 880 150 0 0 {name=l22 sig_type=std_logic lab=lp}
C {lab_pin.sym} 920 180 0 1 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 150 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MYB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l25 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1080 150 0 0 {name=l26 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1120 180 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 150 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MZB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l29 sig_type=std_logic lab=syb}
C {lab_pin.sym} 1280 150 0 0 {name=l30 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1320 180 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 150 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MYA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 150 0 0 {name=l34 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1520 180 0 1 {name=l35 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1520 150 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MZA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l37 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1680 150 0 0 {name=l38 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1720 180 0 1 {name=l39 sig_type=std_logic lab=syb}
C {lab_pin.sym} 1720 150 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l41 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1880 150 0 0 {name=l42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1920 180 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1920 150 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MBN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l45 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2080 150 0 0 {name=l46 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2120 180 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 150 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l49 sig_type=std_logic lab=xn}
C {lab_pin.sym} -120 -100 0 0 {name=l50 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} -80 -70 0 1 {name=l51 sig_type=std_logic lab=xp}
C {lab_pin.sym} -80 -100 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -100 0 0 {name=l54 sig_type=std_logic lab=ln}
C {lab_pin.sym} 120 -70 0 1 {name=l55 sig_type=std_logic lab=lp}
C {lab_pin.sym} 120 -100 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -100 0 0 {name=l58 sig_type=std_logic lab=lp}
C {lab_pin.sym} 320 -70 0 1 {name=l59 sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 -100 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MRP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -100 0 0 {name=l62 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 520 -70 0 1 {name=l63 sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 -100 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MRN L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=l66 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 720 -70 0 1 {name=l67 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 -100 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MYC L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -100 0 0 {name=l70 sig_type=std_logic lab=lp}
C {lab_pin.sym} 920 -70 0 1 {name=l71 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 -100 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MZC L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 -100 0 0 {name=l74 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1120 -70 0 1 {name=l75 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1120 -100 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MYD L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 -100 0 0 {name=l78 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1320 -70 0 1 {name=l79 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -100 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MZD L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 -100 0 0 {name=l82 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 -70 0 1 {name=l83 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1520 -100 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 -100 0 0 {name=l86 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1720 -70 0 1 {name=l87 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1720 -100 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1880 -100 0 0 {name=l90 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1920 -70 0 1 {name=l91 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1920 -100 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {Drawn by python -m borlap.blocks.schematic from the tables of borlap/blocks/comparator.py} -600 -1300 0 0 0.4 0.4 {}
