* Phase detector bench: net pump charge against phase near lock
.include spice/tapro_refbuf.spice
.include spice/tapro_pfd.spice
.include spice/tapro_cp.spice

* supplies
vavdd avdd 0 {vdd}
vlogic logic 0 {dvdd}
vzerocode zerocode 0 0

* reference, 50 ohm source with 100 ps edges, rising at 4 ns and every 20 ns
vrefsrc refsrc 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
rrefsrc refsrc refin 50
xrefbuf avdd 0 refin ref tapro_refbuf
cref ref 0 10f

* feedback, driven the same way. fb follows the reference for two cycles, then steps once a
* cycle from -400 to +300 ps, 5 ps apart from -130 to +120 ps.
vfbsweep fbmid 0 pwl(
+ 0 0 4.000n 0 4.100n {vdd} 14.000n {vdd} 14.100n 0 24.000n 0 24.100n {vdd}
+ 34.000n {vdd} 34.100n 0 43.600n 0 43.700n {vdd} 53.600n {vdd} 53.700n 0 63.700n 0
+ 63.800n {vdd} 73.700n {vdd} 73.800n 0 83.750n 0 83.850n {vdd} 93.750n {vdd}
+ 93.850n 0 103.800n 0 103.900n {vdd} 113.800n {vdd} 113.900n 0 123.850n 0 123.950n {vdd}
+ 133.850n {vdd} 133.950n 0 143.870n 0 143.970n {vdd} 153.870n {vdd} 153.970n 0 163.875n 0
+ 163.975n {vdd} 173.875n {vdd} 173.975n 0 183.880n 0 183.980n {vdd} 193.880n {vdd}
+ 193.980n 0 203.885n 0 203.985n {vdd} 213.885n {vdd} 213.985n 0 223.890n 0 223.990n {vdd}
+ 233.890n {vdd} 233.990n 0 243.895n 0 243.995n {vdd} 253.895n {vdd} 253.995n 0 263.900n 0
+ 264.000n {vdd} 273.900n {vdd} 274.000n 0 283.905n 0 284.005n {vdd} 293.905n {vdd}
+ 294.005n 0 303.910n 0 304.010n {vdd} 313.910n {vdd} 314.010n 0 323.915n 0 324.015n {vdd}
+ 333.915n {vdd} 334.015n 0 343.920n 0 344.020n {vdd} 353.920n {vdd} 354.020n 0 363.925n 0
+ 364.025n {vdd} 373.925n {vdd} 374.025n 0 383.930n 0 384.030n {vdd} 393.930n {vdd}
+ 394.030n 0 403.935n 0 404.035n {vdd} 413.935n {vdd} 414.035n 0 423.940n 0 424.040n {vdd}
+ 433.940n {vdd} 434.040n 0 443.945n 0 444.045n {vdd} 453.945n {vdd} 454.045n 0 463.950n 0
+ 464.050n {vdd} 473.950n {vdd} 474.050n 0 483.955n 0 484.055n {vdd} 493.955n {vdd}
+ 494.055n 0 503.960n 0 504.060n {vdd} 513.960n {vdd} 514.060n 0 523.965n 0 524.065n {vdd}
+ 533.965n {vdd} 534.065n 0 543.970n 0 544.070n {vdd} 553.970n {vdd} 554.070n 0 563.975n 0
+ 564.075n {vdd} 573.975n {vdd} 574.075n 0 583.980n 0 584.080n {vdd} 593.980n {vdd}
+ 594.080n 0 603.985n 0 604.085n {vdd} 613.985n {vdd} 614.085n 0 623.990n 0 624.090n {vdd}
+ 633.990n {vdd} 634.090n 0 643.995n 0 644.095n {vdd} 653.995n {vdd} 654.095n 0 664.000n 0
+ 664.100n {vdd} 674.000n {vdd} 674.100n 0 684.005n 0 684.105n {vdd} 694.005n {vdd}
+ 694.105n 0 704.010n 0 704.110n {vdd} 714.010n {vdd} 714.110n 0 724.015n 0 724.115n {vdd}
+ 734.015n {vdd} 734.115n 0 744.020n 0 744.120n {vdd} 754.020n {vdd} 754.120n 0 764.025n 0
+ 764.125n {vdd} 774.025n {vdd} 774.125n 0 784.030n 0 784.130n {vdd} 794.030n {vdd}
+ 794.130n 0 804.035n 0 804.135n {vdd} 814.035n {vdd} 814.135n 0 824.040n 0 824.140n {vdd}
+ 834.040n {vdd} 834.140n 0 844.045n 0 844.145n {vdd} 854.045n {vdd} 854.145n 0 864.050n 0
+ 864.150n {vdd} 874.050n {vdd} 874.150n 0 884.055n 0 884.155n {vdd} 894.055n {vdd}
+ 894.155n 0 904.060n 0 904.160n {vdd} 914.060n {vdd} 914.160n 0 924.065n 0 924.165n {vdd}
+ 934.065n {vdd} 934.165n 0 944.070n 0 944.170n {vdd} 954.070n {vdd} 954.170n 0 964.075n 0
+ 964.175n {vdd} 974.075n {vdd} 974.175n 0 984.080n 0 984.180n {vdd} 994.080n {vdd}
+ 994.180n 0 1004.085n 0 1004.185n {vdd} 1014.085n {vdd} 1014.185n 0 1024.090n 0
+ 1024.190n {vdd} 1034.090n {vdd} 1034.190n 0 1044.095n 0 1044.195n {vdd}
+ 1054.095n {vdd} 1054.195n 0 1064.100n 0 1064.200n {vdd} 1074.100n {vdd} 1074.200n 0
+ 1084.105n 0 1084.205n {vdd} 1094.105n {vdd} 1094.205n 0 1104.110n 0 1104.210n {vdd}
+ 1114.110n {vdd} 1114.210n 0 1124.115n 0 1124.215n {vdd} 1134.115n {vdd} 1134.215n 0
+ 1144.120n 0 1144.220n {vdd} 1154.120n {vdd} 1154.220n 0 1164.150n 0 1164.250n {vdd}
+ 1174.150n {vdd} 1174.250n 0 1184.200n 0 1184.300n {vdd} 1194.200n {vdd} 1194.300n 0
+ 1204.250n 0 1204.350n {vdd} 1214.250n {vdd} 1214.350n 0 1224.300n 0 1224.400n {vdd}
+ 1234.300n {vdd} 1234.400n 0)
rfbsrc fbmid fbin 50
xfbbuf avdd 0 fbin fb tapro_refbuf
cfb fb 0 20f

* phase detector and pump, trim code 3, pump enabled, vctrl held at 0.6 V
xpfd avdd 0 ref fb up dn tapro_pfd
cup up 0 3f
cdn dn 0 3f
xcp avdd 0 logic logic up dn zerocode zerocode logic logic zerocode vctrl zero tapro_cp
vhold vctrl 0 0.6
vzero zero 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* phase sweep
tran 1p 1244n 0 50p
wrdata sweep.txt v(ref) v(fb) v(up) v(dn) i(vhold)

.endc
.end
