* Tapro analog top: the leaves and the estimated wire load of each net between them
.subckt tapro_pll avdd vss refin en pump_en assist_up assist_dn b0 b1 b2 t0 t1 t2 s0 s1 sel_lo sel_mid sel_hi clkout fb ref

* oscillator
xbias avdd vss en vbn vbp tapro_bias
xbands avdd vss en vctrl vbn b0 b1 b2 tune tapro_bands
xreg avdd vss en vring tapro_reg
xring vring vss en tune ph0 ph1 ph2 ph3 ph4 tapro_ring
xbuffer vring vss ph4 clkout clkdiv tapro_buffer

* dividers
xdiv2 avdd vss clkdiv div2 tapro_div2
xdiv456 avdd vss div2 s0 s1 fb tapro_div456

* phase detector, pump, filter and taps
xrefbuf avdd vss refin ref tapro_refbuf
xpfd avdd vss ref fb up dn tapro_pfd
xcp avdd vss en pump_en up dn assist_up assist_dn t0 t1 t2 vctrl zero tapro_cp
xlf vctrl zero vss tapro_lf
xtaps avdd vss sel_lo sel_mid sel_hi vctrl zero tapro_taps

* Wire loads, taken as 0.1 fF/um for a minimum-width Metal2 or Metal3 track over the
* substrate, fringe included. Gate loads stay inside the leaves. The phases' tracks around the
* ring are drawn in tapro_ring and come with its extraction.
cph4 ph4 vss 2f       $ about 20 um of Metal2 from the ring's edge to the buffer
ctune tune vss 10f    $ about 100 um of Metal2 from the band legs to the ring
cvbn vbn vss 10f      $ about 100 um of Metal3 from the bias to the band legs
cvbp vbp vss 10f      $ about 100 um of Metal3 routed beside vbn
cvctrl vctrl vss 30f  $ about 300 um of Metal2 joining the pump, filter, taps and band V-to-I
czero zero vss 20f    $ about 200 um of Metal2 from the assist legs and taps to C0
cclkdiv clkdiv vss 5f $ about 50 um of Metal2 from the buffer to the divide-by-2
cdiv2 div2 vss 5f     $ about 50 um of Metal2 from the divide-by-2 to the divide-by-4/5/6
cfb fb vss 20f        $ about 200 um of Metal3 to the PFD and across to the control logic
cref ref vss 10f      $ about 100 um of Metal3 to the PFD and the logic clock
cup up vss 3f         $ about 30 um of Metal2, the pump sits beside the PFD
cdn dn vss 3f         $ about 30 um of Metal2, the pump sits beside the PFD

.ends tapro_pll
