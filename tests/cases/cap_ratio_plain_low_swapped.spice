* cap_ratio_plain_low with the groups swapped
.subckt cap_ratio_plain_low_swapped TOP1 BOT1 TOP2 BOT2 DUM
C1 TOP2 BOT2 350.735f
C2 TOP1 BOT1 1400f
Cd1 TOP2 DUM 20f
Cd2 BOT1 DUM 31f
Cx1 TOP2 BOT1 5f
Cs1 BOT2 0 9f
.ends cap_ratio_plain_low_swapped
