* A negative element between the plates of group 2
.subckt cap_ratio_negative TOP1 BOT1 TOP2 BOT2 DUM
C1 TOP1 BOT1 350f
C2 TOP2 BOT2 -1.4p
.ends cap_ratio_negative
