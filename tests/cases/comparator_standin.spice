* A stand-in for comparator whose decision is known by hand: while STROBE is high it tracks the sign of
* INP - INN and holds it while STROBE is low. Two ideal delay lines carry the bit, cmp_delay and cmp_other
* late, at half its swing. DOUT is cmp_gain times their sum: with a gain of 1.5 one line alone lifts it past
* mid-supply, so it rises with the earlier line and falls with the later; with 0.75 it needs both.
.subckt comparator VDDA VSSA INP INN STROBE Y YB DOUT
bsign sign vssa v = v(inp) > v(inn) ? v(vdda) : 0
strack sign held strobe vssa track
.model track sw vt=0.9 vh=0 ron=1k roff=1e12
chold held vssa 10f
ey y vssa held vssa 1
eyb yb vssa vdda held 1
ebuffer drive vssa held vssa 1
rnear drive near 50
tfirst near vssa first vssa z0=50 td={cmp_delay}
rfirst first vssa 50
rnear2 drive near2 50
tsecond near2 vssa second vssa z0=50 td={cmp_other}
rsecond second vssa 50
bdout dout vssa v = {cmp_gain} * (v(first) + v(second))
.ends comparator
