* Clock pin of one sg13g2_dfrbp_1 holding its data, as a bench load
.subckt flop_clock_pin clk vdd vss
* The cell's own clock inverters, sizes as in the kit's netlist. CLK drives no other gate in the
* cell, so the pin's charge is theirs; in a run of one cell beside this load at 600 MHz the two
* drew the same charge each edge to 1 part in 10^5.
XN2 clkneg clk vss vss sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XP2 clkneg clk vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XN3 clkpos clkneg vss vss sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XP3 clkpos clkneg vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
* gates that clkneg and clkpos drive in the latches, 2.26 um and 2.0 um of 0.13 um devices
cclkneg clkneg vss 2.5f
cclkpos clkpos vss 2.2f
.ends flop_clock_pin
