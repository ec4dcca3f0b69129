* Behavioural bands: puts the ring frequency on tune, in GHz per volt
.subckt tapro_bands avdd vss en vctrl vbn b0 b1 b2 tune params: unit=73e6 gain=0.6

* logic levels of the codes and enables
bon on vss v=0.5*(1+tanh((v(en,vss)-0.5*v(avdd,vss))/0.05))*0.5*(1+tanh((v(vbn,vss)-0.2)/0.02))
bcode code vss v=3.5+0.5*tanh((v(b0,vss)-0.5*v(avdd,vss))/0.05)+tanh((v(b1,vss)-0.5*v(avdd,vss))/0.05)+2*tanh((v(b2,vss)-0.5*v(avdd,vss))/0.05)

* f = (5 + code) u(vctrl), u affine in vctrl with Kvco/f = gain at 0.6 V
btune tune vss v=v(on)*(5+v(code))*{unit*1e-9}*(1+{gain}*(v(vctrl,vss)-0.6))
.ends tapro_bands
