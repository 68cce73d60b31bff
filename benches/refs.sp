* refs: VCM against VDDA/2, the IBIAS pin voltage, the bias currents, their compliance and VCM's tracking of VDDA

* IBIAS takes 10 uA from an ideal source, or with mirror=1 from a PMOS mirror from VDDA whose reference is 10 uA,
* as a user's source would give it. Each output sinks the bias current of an OTA from a pfet diode of 7.5/1 um, the
* OTA's own IBIAS diode. A second refs, its outputs on one swept source, gives the outputs' compliance.
.param mirror=0 design=3.75u
.csparam design_ua={design * 1e6}

xrefs vddr 0 0 ibias vcm ib1 ib2 refs
vmeas vdd vddr 0
iin vdd nin {10u * (1 - mirror)}
xmirror nin pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 m=1
xref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 m=1
iref pref 0 {10u * mirror}
vmin nin ibias 0
vm1 l1 ib1 0
xl1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=7.5 nf=1 m=1
vm2 l2 ib2 0
xl2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=7.5 nf=1 m=1

* COMPLIANCE
xswept vdd 0 0 cbias ccm c1 c2 refs
icin vdd cbias 10u
vs1 sw c1 0
vs2 sw c2 0
vsw sw 0 0.9

vdd vdd 0 dc {vdd} ac 1
icm 0 vcm dc 0 ac 0

.control
op
let vcm_err_mv = 1e3 * (v(vcm) - v(vdd) / 2)
let vibias_v = v(ibias)
let in_ua = 1e6 * i(vmin)
let ib1_ua = 1e6 * i(vm1)
let ib2_ua = 1e6 * i(vm2)
let ib1_err_pct = 100 * (ib1_ua / design_ua - 1)
let ib2_err_pct = 100 * (ib2_ua / design_ua - 1)
let refs_ua = 1e6 * i(vmeas)
* the lower of the two outputs' voltages on their OTA diodes, as (a + b - |a - b|) / 2
let out_v = (v(ib1) + v(ib2) - abs(v(ib1) - v(ib2))) / 2
echo "vcm_err_mv = $&vcm_err_mv"
echo "vibias_v = $&vibias_v"
echo "in_ua = $&in_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib1_err_pct = $&ib1_err_pct"
echo "ib2_err_pct = $&ib2_err_pct"
echo "refs_ua = $&refs_ua"
echo "out_v = $&out_v"
* kept as text, since the vectors of this operating point are out of reach once another analysis has run
set lowest = "$&out_v"

* TRACKING of VDDA by VCM at 10 kHz, with 1 V of ac on the supply
ac lin 1 10k 10k
let track = mag(v(vcm)) / mag(v(vdd))
echo "vcm_track = $&track"

* OUTPUT RESISTANCE of VCM at 100 Hz, from 1 A of ac current into it with the supply still
alter vdd ac=0
alter icm ac=1
ac lin 1 100 100
let vcm_kohm = 1e-3 * mag(v(vcm))
echo "vcm_kohm = $&vcm_kohm"

* COMPLIANCE: the least output voltage at which each output sinks 99% of what it sinks at mid-supply
dc vsw 0 1 0.005
let is1 = i(vs1)
let is2 = i(vs2)
meas dc mid1 find is1 at=0.9
meas dc mid2 find is2 at=0.9
let near1 = 0.99 * mid1
let near2 = 0.99 * mid2
meas dc comp1 when is1=$&near1 rise=1
meas dc comp2 when is2=$&near2 rise=1
* the greater of two as (a + b + |a - b|) / 2, undefined where a reading is missing
let compliance_v = (comp1 + comp2 + abs(comp1 - comp2)) / 2
echo "compliance1_v = $&comp1"
echo "compliance2_v = $&comp2"
echo "compliance_v = $&compliance_v"
let headroom_v = $lowest - compliance_v
echo "headroom_v = $&headroom_v"

* DIVIDER: with no bias current every mirror is off, and refs draws from VDDA only the divider's current
alter iin dc=0
alter iref dc=0
op
let divider_ua = 1e6 * i(vmeas)
echo "divider_ua = $&divider_ua"
.endc
.end
