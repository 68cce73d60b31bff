* Group 1 reaches its plate through 1 kohm of wiring. A floating piece between the plates of
* group 2 adds 1 pF in series with 1 pF, so group 2 reads 4 x 350 + 500 fF.
.subckt cap_ratio_series TOP1 BOT1 TOP2 BOT2 DUM
C1 TOP1 plate 350f
R1 plate BOT1 1k
C2 TOP2 BOT2 1400f
C3 TOP2 floating 1p
C4 floating BOT2 1p
.ends cap_ratio_series
