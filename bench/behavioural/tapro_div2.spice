* Behavioural divide-by-2: master-slave latches toggling on the rising clock edge
.subckt tapro_div2 avdd vss clk q params: tau=20p

* Latch states are 0 to 1 V on 10 pF. A latch that is not transparent regenerates to
* the nearer rail, so the state holds without leakage. The clock gate is soft so that
* the time step follows each edge.
bclock clock vss v=0.5*(1+tanh(2*(2*v(clk,vss)/v(avdd,vss)-1))/tanh(2))
bmaster vss master i={1e-11/tau}*((1-v(clock))*(1-v(slave)-v(master))+v(clock)*(0.5*(1+tanh((v(master)-0.5)/0.1))-v(master)))
cmaster master vss 10p
bslave vss slave i={1e-11/tau}*(v(clock)*(v(master)-v(slave))+(1-v(clock))*(0.5*(1+tanh((v(slave)-0.5)/0.1))-v(slave)))
cslave slave vss 10p

bq q vss v=v(avdd,vss)*v(slave)
.ends tapro_div2
