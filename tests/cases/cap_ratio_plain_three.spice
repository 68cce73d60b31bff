* 2:1:4 with units of 350.2, 349.9 and 350.5 fF: worst is groups 3 over 2, 0.1715 %
.subckt cap_ratio_plain_three TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 DUM
C1 TOP1 BOT1 700.4f
C2 TOP2 BOT2 349.9f
C3 TOP3 BOT3 1402f
Cx1 TOP1 BOT3 7f
Cx2 TOP3 BOT2 4f
Cd1 DUM TOP2 25f
.ends cap_ratio_plain_three
