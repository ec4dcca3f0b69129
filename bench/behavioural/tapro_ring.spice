* Behavioural ring: five phases of a phase integrator driven by tune
.subckt tapro_ring avdd vss en tune ph0 ph1 ph2 ph3 ph4 params: centre=600e6 sharpness=5

* The phase is centre x time plus the integral of the offset from centre on a 1 nF
* capacitor, in cycles, so the integrator holds only a few cycles and keeps its
* precision over a long run. At the operating point the offset is held at zero.
boffset vss offset i=time>0 ? v(tune,vss)-{centre*1e-9} : -v(offset)
coffset offset vss 1n

* each inverting stage lags the one before by half a period and a tenth
bph0 ph0 vss v=v(avdd,vss)*0.5*(1+tanh({sharpness}*sin(2*pi*({centre}*time+v(offset)))))
bph1 ph1 vss v=v(avdd,vss)*0.5*(1+tanh({sharpness}*sin(2*pi*({centre}*time+v(offset)-0.6))))
bph2 ph2 vss v=v(avdd,vss)*0.5*(1+tanh({sharpness}*sin(2*pi*({centre}*time+v(offset)-1.2))))
bph3 ph3 vss v=v(avdd,vss)*0.5*(1+tanh({sharpness}*sin(2*pi*({centre}*time+v(offset)-1.8))))
bph4 ph4 vss v=v(avdd,vss)*0.5*(1+tanh({sharpness}*sin(2*pi*({centre}*time+v(offset)-2.4))))
.ends tapro_ring
