* Behavioural bias: fixed mirror voltages while en is high
.subckt tapro_bias avdd vss en vbn vbp
bvbn vbn vss v=0.45*0.5*(1+tanh((v(en,vss)-0.5*v(avdd,vss))/0.05))
bvbp vbp vss v=v(avdd,vss)-0.45*0.5*(1+tanh((v(en,vss)-0.5*v(avdd,vss))/0.05))
.ends tapro_bias
