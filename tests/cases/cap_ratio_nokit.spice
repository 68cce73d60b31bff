* A device of a kit that is not loaded
.subckt cap_ratio_nokit TOP1 BOT1 TOP2 BOT2 DUM
X1 TOP1 BOT1 nokit_cap_mim w=13.065 l=13.065
X2 TOP2 BOT2 nokit_cap_mim w=13.065 l=52.26
.ends cap_ratio_nokit
