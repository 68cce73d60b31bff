* A capacitance that is no number: ngspice reads 3.5x0f as 3.5 F with only a warning
.subckt cap_ratio_garbled_value TOP1 BOT1 TOP2 BOT2 DUM
C1 TOP1 BOT1 350f
C2 TOP2 BOT2 3.5x0f
.ends cap_ratio_garbled_value
