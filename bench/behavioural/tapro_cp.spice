* Behavioural charge pump: 1.43 uA x (6 + code), up active low, dn active high, a DN bleed of Icp/125 and assist legs of 4 Icp
.subckt tapro_cp avdd vss en pump_en up dn assist_up assist_dn t0 t1 t2 vctrl zero params: unit=1.43u

* logic levels of the trim code, enables and pump commands
bcode code vss v=3.5+0.5*tanh((v(t0,vss)-0.5*v(avdd,vss))/0.05)+tanh((v(t1,vss)-0.5*v(avdd,vss))/0.05)+2*tanh((v(t2,vss)-0.5*v(avdd,vss))/0.05)
bon on vss v=0.25*(1+tanh((v(en,vss)-0.5*v(avdd,vss))/0.05))*(1+tanh((v(pump_en,vss)-0.5*v(avdd,vss))/0.05))
bref refon vss v=0.5*(1+tanh((v(en,vss)-0.5*v(avdd,vss))/0.05))
bup upon vss v=0.5*(1-tanh((v(up,vss)-0.5*v(avdd,vss))/0.05))
bdn dnon vss v=0.5*(1+tanh((v(dn,vss)-0.5*v(avdd,vss))/0.05))
baup aupon vss v=0.5*(1+tanh((v(assist_up,vss)-0.5*v(avdd,vss))/0.05))
badn adnon vss v=0.5*(1+tanh((v(assist_dn,vss)-0.5*v(avdd,vss))/0.05))

* Each source fades out within 0.15 V of its rail, as a real pump leaves saturation there.
bpump vss vctrl i={unit}*(6+v(code))*v(on)*(v(upon)*0.5*(1+tanh((v(avdd,vss)-0.15-v(vctrl,vss))/0.03))-(v(dnon)+0.008)*0.5*(1+tanh((v(vctrl,vss)-0.15)/0.03)))
bassist vss zero i=4*{unit}*(6+v(code))*v(refon)*(v(aupon)*0.5*(1+tanh((v(avdd,vss)-0.15-v(zero,vss))/0.03))-v(adnon)*0.5*(1+tanh((v(zero,vss)-0.15)/0.03)))
.ends tapro_cp
