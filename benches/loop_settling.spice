* Tapro top for the loop's settling run: oscillator and dividers behavioural, the rest on transistors
.subckt tapro_pll_settling avdd vss refin en pump_en assist_up assist_dn t0 t1 t2 sel_lo sel_mid sel_hi fb ref
+ n=12 fref=50e6 centre=0.6 fcentre=600e6 gain=1e9 curvature=0 duty=0.5 edge=80e-12 lag=1e-12

* The ring follows vctrl through a first-order lag, measured on the transistor ring by the
* loop bench, as the band legs' V-to-I and the tune node delay it.
btuned vss tuned i=(v(vctrl,vss)-v(tuned,vss))/{lag}
ctuned tuned vss 1

* The ring's frequency is the loop bench's quadratic fit about centre, from three transistor
* runs of the whole oscillator with its real load. fb's phase is fref x time plus the
* integral of f/n - fref, in cycles of fb, so the integrator holds a fraction of a cycle and
* keeps its precision over the run.
bslip vss slip i={1/n}*({fcentre} + {gain}*(v(tuned,vss)-{centre}) + {curvature}*(v(tuned,vss)-{centre})^2) - {fref}
cslip slip vss 1

* fb high for duty of each cycle, rising where fb's phase passes a whole cycle. Its edge
* takes about edge from 10% to 90%, as the real divider's output stage does into the fb wire.
* numparam has no pi
.param level={cos(3.14159265358979*duty)}
.param shift={asin(level)}
.param sharpness={2.2/(edge*6.28318530717959*fref*sqrt(1 - level^2))}
bfb fb vss v=v(avdd,vss)*0.5*(1+tanh({sharpness}*(sin(2*pi*({fref}*time+v(slip,vss))+{shift})-{level})))

* phase detector, pump, filter and taps
xrefbuf avdd vss refin ref tapro_refbuf
xpfd avdd vss ref fb up dn tapro_pfd
xcp avdd vss en pump_en up dn assist_up assist_dn t0 t1 t2 vctrl zero tapro_cp
xlf vctrl zero vss tapro_lf
xtaps avdd vss sel_lo sel_mid sel_hi vctrl zero tapro_taps

* wire loads of tapro_pll.spice, and the gate of the band legs' input device (4 um by 0.5 um)
* that the behavioural oscillator leaves off vctrl
cvctrl vctrl vss 30f
cvctrlgate vctrl vss 25f
czero zero vss 20f
cref ref vss 10f
cup up vss 3f
cdn dn vss 3f
.ends tapro_pll_settling
