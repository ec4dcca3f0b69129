* Behavioural buffer: restores full swing from ph4 without delay
.subckt tapro_buffer avdd vss ph4 clkout clkdiv

* Gain is kept low so every edge stays over 50 ps wide, as in every stand-in. A
* sharper edge can fall inside one 33 ps step, and its time then snaps to the step.
bclkout clkout vss v=v(avdd,vss)*0.5*(1+tanh(1.5*(2*v(ph4,vss)/v(avdd,vss)-1))/tanh(1.5))
bclkdiv clkdiv vss v=v(avdd,vss)*0.5*(1+tanh(1.5*(2*v(ph4,vss)/v(avdd,vss)-1))/tanh(1.5))
.ends tapro_buffer
