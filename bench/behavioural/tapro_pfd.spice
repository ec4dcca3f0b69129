* Behavioural tri-state PFD: two resettable flip-flops, up (active low) clocked by ref, dn by fb
.subckt tapro_pfd avdd vss ref fb up dn params: tau=20p

* Latches as in the divider stand-ins, with soft clock gates.
brefon refon vss v=0.5*(1+tanh(2*(2*v(ref,vss)/v(avdd,vss)-1))/tanh(2))
bfbon fbon vss v=0.5*(1+tanh(2*(2*v(fb,vss)/v(avdd,vss)-1))/tanh(2))

* Reset follows both outputs high through 30 ps. It clears the masters at twice the
* rate of the outputs, so they are low before reset falls and the outputs stay cleared.
bboth both vss v=0.5*(1+tanh((v(upq)-0.5)/0.1))*0.5*(1+tanh((v(dnq)-0.5)/0.1))
rreset both reset 1
creset reset vss 30p

* UP flip-flop, data high, clocked by ref
bupm vss upm i={1e-11/tau}*((1-v(reset))*((1-v(refon))*(1-v(upm))+v(refon)*(0.5*(1+tanh((v(upm)-0.5)/0.1))-v(upm)))-8*v(reset)*v(upm))
cupm upm vss 10p
bupq vss upq i={1e-11/tau}*((1-v(reset))*(v(refon)*(v(upm)-v(upq))+(1-v(refon))*(0.5*(1+tanh((v(upq)-0.5)/0.1))-v(upq)))-4*v(reset)*v(upq))
cupq upq vss 10p

* DN flip-flop, data high, clocked by fb
bdnm vss dnm i={1e-11/tau}*((1-v(reset))*((1-v(fbon))*(1-v(dnm))+v(fbon)*(0.5*(1+tanh((v(dnm)-0.5)/0.1))-v(dnm)))-8*v(reset)*v(dnm))
cdnm dnm vss 10p
bdnq vss dnq i={1e-11/tau}*((1-v(reset))*(v(fbon)*(v(dnm)-v(dnq))+(1-v(fbon))*(0.5*(1+tanh((v(dnq)-0.5)/0.1))-v(dnq)))-4*v(reset)*v(dnq))
cdnq dnq vss 10p

bup up vss v=v(avdd,vss)*(1-v(upq))
bdn dn vss v=v(avdd,vss)*v(dnq)
.ends tapro_pfd
