* cap_ratio_plain_past with the groups swapped: the four units are group 1
.subckt cap_ratio_plain_past_swapped TOP1 BOT1 TOP2 BOT2 DUM
C1 TOP2 BOT2 350f
C2 TOP1 BOT1 350f
C3 TOP1 BOT1 350f
C4 TOP1 BOT1 350f
C5 BOT1 TOP1 352.94f
* couplings that are not part of either ratio
Cd1 TOP2 DUM 20f
Cd2 BOT2 DUM 31f
Cd3 TOP1 DUM 40f
Cx1 TOP2 BOT1 5f
Cx2 TOP1 BOT2 3f
Cs1 BOT2 0 9f
Cs2 BOT1 0 36f
Cs3 DUM 0 60f
.ends cap_ratio_plain_past_swapped
