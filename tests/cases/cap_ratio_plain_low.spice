* 1:4 of 350 fF units with the single unit high: group 2's unit is 0.21 % below group 1's
.subckt cap_ratio_plain_low TOP1 BOT1 TOP2 BOT2 DUM
C1 TOP1 BOT1 350.735f
C2 TOP2 BOT2 1400f
Cd1 TOP1 DUM 20f
Cd2 BOT2 DUM 31f
Cx1 TOP1 BOT2 5f
Cs1 BOT1 0 9f
.ends cap_ratio_plain_low
