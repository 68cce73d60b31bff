v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -1170 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -600 -1140 0 0 {name=p3 lab=VSUB}
C {ipin.sym} -600 -1110 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -1080 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 -1050 0 0 {name=p6 lab=VCMO}
C {ipin.sym} -600 -1020 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -600 -990 0 0 {name=p8 lab=PHI1}
C {ipin.sym} -600 -960 0 0 {name=p9 lab=PHI1B}
C {ipin.sym} -600 -930 0 0 {name=p10 lab=PHI1E}
C {ipin.sym} -600 -900 0 0 {name=p11 lab=PHI1DB}
C {ipin.sym} -600 -870 0 0 {name=p12 lab=PHI2}
C {ipin.sym} -600 -840 0 0 {name=p13 lab=PHI2B}
C {ipin.sym} -600 -810 0 0 {name=p14 lab=PHI2E}
C {ipin.sym} -600 -780 0 0 {name=p15 lab=D1}
C {ipin.sym} -600 -750 0 0 {name=p16 lab=D1B}
C {ipin.sym} -600 -720 0 0 {name=p17 lab=D0}
C {ipin.sym} -600 -690 0 0 {name=p18 lab=D0B}
C {opin.sym} -600 -660 0 0 {name=p19 lab=OUTP}
C {opin.sym} -600 -630 0 0 {name=p20 lab=OUTN}
C {ota.sym} 0 400 0 0 {name=XOTA}
C {lab_pin.sym} 0 320 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -10 480 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -100 380 0 0 {name=l3 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -100 400 0 0 {name=l4 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 100 370 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 390 0 1 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -100 420 0 0 {name=l7 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 100 410 0 1 {name=l8 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 100 430 0 1 {name=l9 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 10 480 0 1 {name=l10 sig_type=std_logic lab=IBIAS}
C {cap_array_w6p91_l6p91_r2x1x4x2x1x4.sym} 400 400 0 0 {name=XCAP}
C {lab_pin.sym} 300 350 0 0 {name=l11 sig_type=std_logic lab=rp}
C {lab_pin.sym} 500 350 0 1 {name=l12 sig_type=std_logic lab=sp}
C {lab_pin.sym} 300 370 0 0 {name=l13 sig_type=std_logic lab=rp}
C {lab_pin.sym} 500 370 0 1 {name=l14 sig_type=std_logic lab=dp}
C {lab_pin.sym} 300 390 0 0 {name=l15 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 500 390 0 1 {name=l16 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 410 0 0 {name=l17 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 410 0 1 {name=l18 sig_type=std_logic lab=sn}
C {lab_pin.sym} 300 430 0 0 {name=l19 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 430 0 1 {name=l20 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 450 0 0 {name=l21 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 500 450 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 500 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {bootstrap_switch.sym} 800 400 0 0 {name=XSP}
C {lab_pin.sym} 800 330 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 790 470 0 0 {name=l25 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 810 470 0 1 {name=l26 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 700 380 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 900 400 0 1 {name=l28 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 400 0 0 {name=l29 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 700 420 0 0 {name=l30 sig_type=std_logic lab=PHI1DB}
C {bootstrap_switch.sym} 1200 400 0 0 {name=XSN}
C {lab_pin.sym} 1200 330 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1190 470 0 0 {name=l32 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1210 470 0 1 {name=l33 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1100 380 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1300 400 0 1 {name=l35 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 400 0 0 {name=l36 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1100 420 0 0 {name=l37 sig_type=std_logic lab=PHI1DB}
C {tgate_wn1p0_wp3p0_l0p15.sym} 1600 400 0 0 {name=XDP1}
C {lab_pin.sym} 1500 380 0 0 {name=l38 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1700 400 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1500 400 0 0 {name=l40 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1500 420 0 0 {name=l41 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1600 330 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1600 470 0 0 {name=l43 sig_type=std_logic lab=VSSA}
C {tgate_wn1p0_wp3p0_l0p15.sym} 2000 400 0 0 {name=XDP0}
C {lab_pin.sym} 1900 380 0 0 {name=l44 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2100 400 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1900 400 0 0 {name=l46 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1900 420 0 0 {name=l47 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 2000 330 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2000 470 0 0 {name=l49 sig_type=std_logic lab=VSSA}
C {tgate_wn1p0_wp3p0_l0p15.sym} 0 800 0 0 {name=XDN1}
C {lab_pin.sym} -100 780 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 800 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -100 800 0 0 {name=l52 sig_type=std_logic lab=D1}
C {lab_pin.sym} -100 820 0 0 {name=l53 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 0 730 0 0 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 870 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {tgate_wn1p0_wp3p0_l0p15.sym} 400 800 0 0 {name=XDN0}
C {lab_pin.sym} 300 780 0 0 {name=l56 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 800 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 800 0 0 {name=l58 sig_type=std_logic lab=D0}
C {lab_pin.sym} 300 820 0 0 {name=l59 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 400 730 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 870 0 0 {name=l61 sig_type=std_logic lab=VSSA}
C {tgate_wn6p0_wp2p0_l0p15.sym} 800 800 0 0 {name=XRP}
C {lab_pin.sym} 700 780 0 0 {name=l62 sig_type=std_logic lab=sp}
C {lab_pin.sym} 900 800 0 1 {name=l63 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 700 800 0 0 {name=l64 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 700 820 0 0 {name=l65 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 800 730 0 0 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 870 0 0 {name=l67 sig_type=std_logic lab=VSSA}
C {tgate_wn6p0_wp2p0_l0p15.sym} 1200 800 0 0 {name=XRN}
C {lab_pin.sym} 1100 780 0 0 {name=l68 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1300 800 0 1 {name=l69 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1100 800 0 0 {name=l70 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1100 820 0 0 {name=l71 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1200 730 0 0 {name=l72 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1200 870 0 0 {name=l73 sig_type=std_logic lab=VSSA}
C {tgate_wn6p0_wp12p0_l0p15_f4.sym} 1600 800 0 0 {name=XSH}
C {lab_pin.sym} 1500 780 0 0 {name=l74 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1700 800 0 1 {name=l75 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1500 800 0 0 {name=l76 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1500 820 0 0 {name=l77 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1600 730 0 0 {name=l78 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1600 870 0 0 {name=l79 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 2000 800 0 0 {name=XK1P}
C {lab_pin.sym} 1900 780 0 0 {name=l80 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2100 800 0 1 {name=l81 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1900 800 0 0 {name=l82 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1900 820 0 0 {name=l83 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 2000 730 0 0 {name=l84 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2000 870 0 0 {name=l85 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 0 1200 0 0 {name=XK2P}
C {lab_pin.sym} -100 1180 0 0 {name=l86 sig_type=std_logic lab=bp}
C {lab_pin.sym} 100 1200 0 1 {name=l87 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} -100 1200 0 0 {name=l88 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} -100 1220 0 0 {name=l89 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 0 1130 0 0 {name=l90 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 1270 0 0 {name=l91 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 400 1200 0 0 {name=XK3P}
C {lab_pin.sym} 300 1180 0 0 {name=l92 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 1200 0 1 {name=l93 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 1200 0 0 {name=l94 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 300 1220 0 0 {name=l95 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 400 1130 0 0 {name=l96 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 1270 0 0 {name=l97 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 800 1200 0 0 {name=XK4P}
C {lab_pin.sym} 700 1180 0 0 {name=l98 sig_type=std_logic lab=bp}
C {lab_pin.sym} 900 1200 0 1 {name=l99 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 700 1200 0 0 {name=l100 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 700 1220 0 0 {name=l101 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 800 1130 0 0 {name=l102 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 1270 0 0 {name=l103 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 1200 1200 0 0 {name=XK1N}
C {lab_pin.sym} 1100 1180 0 0 {name=l104 sig_type=std_logic lab=an}
C {lab_pin.sym} 1300 1200 0 1 {name=l105 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1100 1200 0 0 {name=l106 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1100 1220 0 0 {name=l107 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1200 1130 0 0 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1200 1270 0 0 {name=l109 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 1600 1200 0 0 {name=XK2N}
C {lab_pin.sym} 1500 1180 0 0 {name=l110 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1700 1200 0 1 {name=l111 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1500 1200 0 0 {name=l112 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1500 1220 0 0 {name=l113 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1600 1130 0 0 {name=l114 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1600 1270 0 0 {name=l115 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 2000 1200 0 0 {name=XK3N}
C {lab_pin.sym} 1900 1180 0 0 {name=l116 sig_type=std_logic lab=an}
C {lab_pin.sym} 2100 1200 0 1 {name=l117 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 1200 0 0 {name=l118 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1900 1220 0 0 {name=l119 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 2000 1130 0 0 {name=l120 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2000 1270 0 0 {name=l121 sig_type=std_logic lab=VSSA}
C {tgate_wn2p0_wp4p0_l0p15.sym} 0 1600 0 0 {name=XK4N}
C {lab_pin.sym} -100 1580 0 0 {name=l122 sig_type=std_logic lab=bn}
C {lab_pin.sym} 100 1600 0 1 {name=l123 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -100 1600 0 0 {name=l124 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -100 1620 0 0 {name=l125 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 0 1530 0 0 {name=l126 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 1670 0 0 {name=l127 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CCP model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l128 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 0 2030 0 0 {name=l129 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=CCN model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l130 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 200 2030 0 0 {name=l131 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2000 0 0 {name=CRP model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1970 0 0 {name=l132 sig_type=std_logic lab=bp}
C {lab_pin.sym} 400 2030 0 0 {name=l133 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=CRN model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l134 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 2030 0 0 {name=l135 sig_type=std_logic lab=an}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MRCP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l136 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 2300 0 0 {name=l137 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 20 2330 0 1 {name=l138 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 2300 0 1 {name=l139 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=MRIP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l140 sig_type=std_logic lab=rp}
C {lab_pin.sym} 180 2300 0 0 {name=l141 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 220 2330 0 1 {name=l142 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 2300 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 2300 0 0 {name=MRCN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l144 sig_type=std_logic lab=rn}
C {lab_pin.sym} 380 2300 0 0 {name=l145 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 420 2330 0 1 {name=l146 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 2300 0 1 {name=l147 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=MRIN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l148 sig_type=std_logic lab=rn}
C {lab_pin.sym} 580 2300 0 0 {name=l149 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 620 2330 0 1 {name=l150 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 620 2300 0 1 {name=l151 sig_type=std_logic lab=VSSA}
T {Drawn by python -m borlap.blocks.schematic from the tables of borlap/blocks/integrator.py} -600 -1300 0 0 0.4 0.4 {}
