* Behavioural divide-by-4, 5 or 6: a three-stage Johnson counter with modulus feedback
.subckt tapro_div456 avdd vss clk s0 s1 fb params: tau=20p

* Latches as in the divide-by-2 stand-in. The modulus takes effect at once, so this
* stand-in is for runs at one N.
bclock clock vss v=0.5*(1+tanh(2*(2*v(clk,vss)/v(avdd,vss)-1))/tanh(2))
bsix six vss v=0.5*(1+tanh((v(s1,vss)-0.5*v(avdd,vss))/0.05))
bfive five vss v=(1-v(six))*0.5*(1+tanh((v(s0,vss)-0.5*v(avdd,vss))/0.05))

* First stage input, self-correcting for each modulus. Divide by 6 takes not q3 and
* (q1 or not q2), divide by 5 not q2 and not q3, divide by 4 not q2.
bd1 d1 vss v=v(six)*(1-v(q3))*(1-(1-v(q1))*v(q2))+v(five)*(1-v(q2))*(1-v(q3))+(1-v(six)-v(five))*(1-v(q2))

* masters transparent while the clock is low, slaves while it is high
bm1 vss m1 i={1e-11/tau}*((1-v(clock))*(v(d1)-v(m1))+v(clock)*(0.5*(1+tanh((v(m1)-0.5)/0.1))-v(m1)))
cm1 m1 vss 10p
bq1 vss q1 i={1e-11/tau}*(v(clock)*(v(m1)-v(q1))+(1-v(clock))*(0.5*(1+tanh((v(q1)-0.5)/0.1))-v(q1)))
cq1 q1 vss 10p
bm2 vss m2 i={1e-11/tau}*((1-v(clock))*(v(q1)-v(m2))+v(clock)*(0.5*(1+tanh((v(m2)-0.5)/0.1))-v(m2)))
cm2 m2 vss 10p
bq2 vss q2 i={1e-11/tau}*(v(clock)*(v(m2)-v(q2))+(1-v(clock))*(0.5*(1+tanh((v(q2)-0.5)/0.1))-v(q2)))
cq2 q2 vss 10p
bm3 vss m3 i={1e-11/tau}*((1-v(clock))*(v(q2)-v(m3))+v(clock)*(0.5*(1+tanh((v(m3)-0.5)/0.1))-v(m3)))
cm3 m3 vss 10p
bq3 vss q3 i={1e-11/tau}*(v(clock)*(v(m3)-v(q3))+(1-v(clock))*(0.5*(1+tanh((v(q3)-0.5)/0.1))-v(q3)))
cq3 q3 vss 10p

bfb fb vss v=v(avdd,vss)*v(q3)
.ends tapro_div456
