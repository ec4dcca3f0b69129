Tapro oscillator bench: tuning curves of every band at the corner
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include sg13g2_stdcell.spice

.param code=0
* plateau levels and lengths: a settling time, then 11 periods at 0.85 of the typical frequency
.param v1=0.6 v2=0.65 v3=0.55 v4=0.45 v5=0.3 v6=0.75 v7=0.9 v8=0 v9={vdd}
.param settle=8n period={1/(0.85*407e6*pow((5+code)/5, 0.8))}
.param d1={settle+11.5*period/(0.7+0.5*v1)} d2={settle+11.5*period/(0.7+0.5*v2)}
.param d3={settle+11.5*period/(0.7+0.5*v3)} d4={settle+11.5*period/(0.7+0.5*v4)}
.param d5={settle+11.5*period/(0.7+0.5*v5)} d6={settle+11.5*period/(0.7+0.5*v6)}
.param d7={settle+11.5*period/(0.7+0.5*v7)} d8={settle+11.5*period/(0.7+0.5*v8)}
.param d9={code == 7 ? settle+11.5*period/1.15 : 0.5n}
.param t1={d1} t2={t1+d2} t3={t2+d3} t4={t3+d4} t5={t4+d5} t6={t5+d6} t7={t6+d7} t8={t7+d8} t9={t8+d9}

* supplies, the ring's own through a probe
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vring avdd avring 0

* control inputs from the logic
ven en 0 {vdd}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}

* vctrl staircase
vvctrl vctrl 0 pwl(0 {v1} {t1} {v1} {t1+0.2n} {v2} {t2} {v2} {t2+0.2n} {v3} {t3} {v3}
+ {t3+0.2n} {v4} {t4} {v4} {t4+0.2n} {v5} {t5} {v5} {t5+0.2n} {v6} {t6} {v6}
+ {t6+0.2n} {v7} {t7} {v7} {t7+0.2n} {v8} {t8} {v8} {t8+0.2n} {v9} {t9} {v9})

* oscillator core
xbias avdd 0 en vbn vbp tapro_bias
xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xring avring 0 tune ph0 ph1 ph2 ph3 ph4 tapro_ring
xbuffer avdd 0 ph4 clkout clkdiv tapro_buffer

* estimated wire loads
cph0 ph0 0 4f
cph1 ph1 0 4f
cph2 ph2 0 4f
cph3 ph3 0 4f
cph4 ph4 0 4f
ctune tune 0 10f
cvbn vbn 0 10f
cvbp vbp 0 10f
cvctrl vctrl 0 30f
cclkdiv clkdiv 0 5f
cdiv2 div2q 0 5f
cclkout clkout 0 20f

* divider input and serializer load
xdiv2 avdd 0 clkdiv div2q tapro_div2
xf1 q1 qn1 clkout dvdd dvdd dvdd 0 sg13g2_dfrbp_1
xf2 q2 qn2 clkout 0 dvdd dvdd 0 sg13g2_dfrbp_1
xf3 q3 qn3 clkout dvdd dvdd dvdd 0 sg13g2_dfrbp_1
xf4 q4 qn4 clkout 0 dvdd dvdd 0 sg13g2_dfrbp_1
xf5 q5 qn5 clkout dvdd dvdd dvdd 0 sg13g2_dfrbp_1
xf6 q6 qn6 clkout 0 dvdd dvdd 0 sg13g2_dfrbp_1
xf7 q7 qn7 clkout dvdd dvdd dvdd 0 sg13g2_dfrbp_1
xf8 q8 qn8 clkout 0 dvdd dvdd 0 sg13g2_dfrbp_1

* a kick on the phases starts the ring at once
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* band and vctrl sweep at the corner
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  let tstop = @vvctrl[pwl][34]
  tran 40p $&tstop
  set name = sweep_b{$c}.txt
  wrdata $name v(clkout) v(vctrl) i(vring)
end
.endc
.end
