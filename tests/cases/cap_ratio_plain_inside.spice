* 1:4 of 350 fF units, one unit of group 2 high by 2.66 fF: unit error 0.19 %
.subckt cap_ratio_plain_inside TOP1 BOT1 TOP2 BOT2 DUM
C1 TOP1 BOT1 350f
C2 TOP2 BOT2 350f
C3 TOP2 BOT2 350f
C4 TOP2 BOT2 350f
C5 BOT2 TOP2 352.66f
* couplings that are not part of either ratio
Cd1 TOP1 DUM 20f
Cd2 BOT1 DUM 31f
Cd3 TOP2 DUM 40f
Cx1 TOP1 BOT2 5f
Cx2 TOP2 BOT1 3f
Cs1 BOT1 0 9f
Cs2 BOT2 0 36f
Cs3 DUM 0 60f
.ends cap_ratio_plain_inside
