* Behavioural taps: force a quarter, half or three quarters of AVDD onto vctrl and C0 through 10 kohm each
.subckt tapro_taps avdd vss sel_lo sel_mid sel_hi vctrl zero params: rtap=10k
blo vss vctrl i=0.5*(1+tanh((v(sel_lo,vss)-0.5*v(avdd,vss))/0.05))*(0.25*v(avdd,vss)-v(vctrl,vss))/{rtap}
bmid vss vctrl i=0.5*(1+tanh((v(sel_mid,vss)-0.5*v(avdd,vss))/0.05))*(0.5*v(avdd,vss)-v(vctrl,vss))/{rtap}
bhi vss vctrl i=0.5*(1+tanh((v(sel_hi,vss)-0.5*v(avdd,vss))/0.05))*(0.75*v(avdd,vss)-v(vctrl,vss))/{rtap}
bzlo vss zero i=0.5*(1+tanh((v(sel_lo,vss)-0.5*v(avdd,vss))/0.05))*(0.25*v(avdd,vss)-v(zero,vss))/{rtap}
bzmid vss zero i=0.5*(1+tanh((v(sel_mid,vss)-0.5*v(avdd,vss))/0.05))*(0.5*v(avdd,vss)-v(zero,vss))/{rtap}
bzhi vss zero i=0.5*(1+tanh((v(sel_hi,vss)-0.5*v(avdd,vss))/0.05))*(0.75*v(avdd,vss)-v(zero,vss))/{rtap}
.ends tapro_taps
