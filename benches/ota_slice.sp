* ota_slice: the first integrator's OTA with its switches and capacitors, clocked for 200 periods

* Ideal phases and an ideal bootstrap drive: this deck times the simulator, it judges nothing.
.param fs=10.24e6 per={1/fs} gap=1.5n early=1n edge=0.2n
.param cs1=0.35 ci1=1.4 ccm=0.1 cr=0.025
.param hi={per/2 - gap}
.param vcmo={vdd/2}

xota vdd 0 gp gn outp outn cmfb vbcm vcmi ibias ota
iib ibias 0 3.75u

* PHASES: phi1 follows CLK high and phi2 CLK low, each early phase opening 1 ns ahead of its phase
vp1 phi1 0 pulse(0 {vdd} {gap} {edge} {edge} {hi} {per})
vp1e phi1e 0 pulse(0 {vdd} {gap} {edge} {edge} {hi - early} {per})
vp2 phi2 0 pulse(0 {vdd} {per/2 + gap} {edge} {edge} {hi} {per})
vp2e phi2e 0 pulse(0 {vdd} {per/2 + gap} {edge} {edge} {hi - early} {per})
vp2b phi2b 0 pulse({vdd} 0 {per/2 + gap} {edge} {edge} {hi} {per})
vp1b phi1b 0 pulse({vdd} 0 {gap} {edge} {edge} {hi} {per})
* The held bit alternates every period
vy y 0 pulse(0 {vdd} 0 {edge} {edge} {per - edge} {2 * per})
vyb yb 0 pulse({vdd} 0 0 {edge} {edge} {per - edge} {2 * per})
bdh dh 0 v = v(phi2) * v(y) / {vdd}
bdl dl 0 v = v(phi2) * v(yb) / {vdd}
bdhb dhb 0 v = {vdd} - v(dh)
bdlb dlb 0 v = {vdd} - v(dl)

* INPUT: a 12.5 kHz sine about VCM
vinp inp 0 sin({vdd/2} 0.2 12.5k)
vinn inn 0 sin({vdd/2} -0.2 12.5k)
bbootp gbp 0 v = v(phi1) > {vdd/2} ? v(inp) + {vdd} : 0
bbootn gbn 0 v = v(phi1) > {vdd/2} ? v(inn) + {vdd} : 0

* ONE SIDE EACH: sampling switch, DAC gates, right-plate nfets, Cs1 and Ci1 (positive input drives INN's side)
xsp inp gbp lp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
xdhp lp dh vdd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdhpp lp dhb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xdlp lp dl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdlpp lp dlb 0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xcs1p rp lp sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
xrcp rp phi1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xrip rp phi2e gn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xci1p gn outp sky130_fd_pr__cap_mim_m3_1 w=26.13 l=26.13

xsn inn gbn ln 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
xdhn ln dl vdd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdhnp ln dlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xdln ln dh 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdlnp ln dhb 0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xcs1n rn ln sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
xrcn rn phi1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xrin rn phi2e gp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xci1n gp outn sky130_fd_pr__cap_mim_m3_1 w=26.13 l=26.13

* SWITCHED-CAPACITOR CMFB: Cr across VCMO and VBCM in phi1, across its output and the CMFB pin in phi2
vcmo vcmo 0 {vcmo}
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xcrp ap bp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcrn an bn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xs1 ap phi1 vcmo 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs1p ap phi1b vcmo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs2 bp phi1 vbcm 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs2p bp phi1b vbcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs3 ap phi2 outp 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs3p ap phi2b outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs4 bp phi2 cmfb 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs4p bp phi2b cmfb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs5 an phi1 vcmo 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs5p an phi1b vcmo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs6 bn phi1 vbcm 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs6p bn phi1b vbcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs7 an phi2 outn 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs7p an phi2b outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs8 bn phi2 cmfb 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs8p bn phi2b cmfb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

vdd vdd 0 {vdd}

.control
* 200 periods of 97.65625 ns, a step of T/50
tran 1.953125n 19.53125u
rusage totaltime
meas tran vout_end find v(outp, outn) at=19.53u
.endc
.end
