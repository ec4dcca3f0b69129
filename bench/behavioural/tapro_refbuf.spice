* Behavioural reference squarer without delay
.subckt tapro_refbuf avdd vss refin ref
bref ref vss v=v(avdd,vss)*0.5*(1+tanh(1.5*(2*v(refin,vss)/v(avdd,vss)-1))/tanh(1.5))
.ends tapro_refbuf
