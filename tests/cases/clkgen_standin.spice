* A stand-in for clkgen whose edges are set by hand, CLK ignored: phi1 crosses mid-supply up at 10 ns and down
* 45 ns later each period; the gaps, leads and the late complement's delay are ck_gap12, ck_gap21, ck_lead1,
* ck_lead2 and ck_late. Every edge takes 0.1 ns, so a crossing is 0.05 ns after its start.
.subckt clkgen VDDA VSSA CLK PHI1 PHI1B PHI1E PHI1DB PHI2 PHI2B PHI2E
.param w1=45n t=97.65625n e=0.1n
vphi1 phi1 vssa pulse(0 1.8 {10n - e/2} {e} {e} {w1 - e} {t})
vphi1b phi1b vssa pulse(1.8 0 {10n - e/2} {e} {e} {w1 - e} {t})
vphi1e phi1e vssa pulse(0 1.8 {10n - e/2} {e} {e} {w1 - ck_lead1 - e} {t})
vphi1db phi1db vssa pulse(1.8 0 {10n + ck_late - e/2} {e} {e} {w1 - e} {t})
vphi2 phi2 vssa pulse(1.8 0 {10n - ck_gap21 - e/2} {e} {e} {w1 + ck_gap12 + ck_gap21 - e} {t})
vphi2b phi2b vssa pulse(0 1.8 {10n - ck_gap21 - e/2} {e} {e} {w1 + ck_gap12 + ck_gap21 - e} {t})
vphi2e phi2e vssa pulse(1.8 0 {10n - ck_gap21 - ck_lead2 - e/2} {e} {e} {w1 + ck_gap12 + ck_gap21 + ck_lead2 - e} {t})
.ends clkgen
