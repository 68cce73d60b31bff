* kT/C noise of the DAC gate sampling onto Cs1, transient with trnoise
* The run that calls this deck gives na, nt, tstep, tstop and tmax. A transient has no device
* noise, so the trnoise on va stands in for the gate's thermal noise.

xsample a b vdd 0 vdd 0 tgate_wn1p0_wp3p0_l0p15
va a 0 dc {vdd/2} trnoise({na} {nt} 0 0)
cs b 0 0.35p

vdd vdd 0 {vdd}

* Output is kept on the tstep grid only, which holds both phases of every trnoise step when tstep
* is nt/2, so the file stays small while the solver steps at tmax.
.options interp
.tran {tstep} {tstop} 0 {tmax}

.control
run
wrdata ktc_transient.txt v(b) v(a)
.endc
.end
