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

* feedback, driven the same way. fb follows the reference for two cycles, then holds each phase
* for two cycles, from -400 to +500 ps and 10 ps apart from -130 to +250 ps, so that the second
* cycle of each phase follows one of the same phase as in lock. Written by scripts/pfd_sweep.py.
vfbsweep fbmid 0 pwl(
+ 0 0 4.000n 0 4.100n {vdd} 14.000n {vdd} 14.100n 0 24.000n 0
+ 24.100n {vdd} 34.000n {vdd} 34.100n 0 43.600n 0 43.700n {vdd} 53.600n {vdd}
+ 53.700n 0 63.600n 0 63.700n {vdd} 73.600n {vdd} 73.700n 0 83.700n 0
+ 83.800n {vdd} 93.700n {vdd} 93.800n 0 103.700n 0 103.800n {vdd} 113.700n {vdd}
+ 113.800n 0 123.800n 0 123.900n {vdd} 133.800n {vdd} 133.900n 0 143.800n 0
+ 143.900n {vdd} 153.800n {vdd} 153.900n 0 163.850n 0 163.950n {vdd} 173.850n {vdd}
+ 173.950n 0 183.850n 0 183.950n {vdd} 193.850n {vdd} 193.950n 0 203.870n 0
+ 203.970n {vdd} 213.870n {vdd} 213.970n 0 223.870n 0 223.970n {vdd} 233.870n {vdd}
+ 233.970n 0 243.880n 0 243.980n {vdd} 253.880n {vdd} 253.980n 0 263.880n 0
+ 263.980n {vdd} 273.880n {vdd} 273.980n 0 283.890n 0 283.990n {vdd} 293.890n {vdd}
+ 293.990n 0 303.890n 0 303.990n {vdd} 313.890n {vdd} 313.990n 0 323.900n 0
+ 324.000n {vdd} 333.900n {vdd} 334.000n 0 343.900n 0 344.000n {vdd} 353.900n {vdd}
+ 354.000n 0 363.910n 0 364.010n {vdd} 373.910n {vdd} 374.010n 0 383.910n 0
+ 384.010n {vdd} 393.910n {vdd} 394.010n 0 403.920n 0 404.020n {vdd} 413.920n {vdd}
+ 414.020n 0 423.920n 0 424.020n {vdd} 433.920n {vdd} 434.020n 0 443.930n 0
+ 444.030n {vdd} 453.930n {vdd} 454.030n 0 463.930n 0 464.030n {vdd} 473.930n {vdd}
+ 474.030n 0 483.940n 0 484.040n {vdd} 493.940n {vdd} 494.040n 0 503.940n 0
+ 504.040n {vdd} 513.940n {vdd} 514.040n 0 523.950n 0 524.050n {vdd} 533.950n {vdd}
+ 534.050n 0 543.950n 0 544.050n {vdd} 553.950n {vdd} 554.050n 0 563.960n 0
+ 564.060n {vdd} 573.960n {vdd} 574.060n 0 583.960n 0 584.060n {vdd} 593.960n {vdd}
+ 594.060n 0 603.970n 0 604.070n {vdd} 613.970n {vdd} 614.070n 0 623.970n 0
+ 624.070n {vdd} 633.970n {vdd} 634.070n 0 643.980n 0 644.080n {vdd} 653.980n {vdd}
+ 654.080n 0 663.980n 0 664.080n {vdd} 673.980n {vdd} 674.080n 0 683.990n 0
+ 684.090n {vdd} 693.990n {vdd} 694.090n 0 703.990n 0 704.090n {vdd} 713.990n {vdd}
+ 714.090n 0 724.000n 0 724.100n {vdd} 734.000n {vdd} 734.100n 0 744.000n 0
+ 744.100n {vdd} 754.000n {vdd} 754.100n 0 764.010n 0 764.110n {vdd} 774.010n {vdd}
+ 774.110n 0 784.010n 0 784.110n {vdd} 794.010n {vdd} 794.110n 0 804.020n 0
+ 804.120n {vdd} 814.020n {vdd} 814.120n 0 824.020n 0 824.120n {vdd} 834.020n {vdd}
+ 834.120n 0 844.030n 0 844.130n {vdd} 854.030n {vdd} 854.130n 0 864.030n 0
+ 864.130n {vdd} 874.030n {vdd} 874.130n 0 884.040n 0 884.140n {vdd} 894.040n {vdd}
+ 894.140n 0 904.040n 0 904.140n {vdd} 914.040n {vdd} 914.140n 0 924.050n 0
+ 924.150n {vdd} 934.050n {vdd} 934.150n 0 944.050n 0 944.150n {vdd} 954.050n {vdd}
+ 954.150n 0 964.060n 0 964.160n {vdd} 974.060n {vdd} 974.160n 0 984.060n 0
+ 984.160n {vdd} 994.060n {vdd} 994.160n 0 1004.070n 0 1004.170n {vdd} 1014.070n {vdd}
+ 1014.170n 0 1024.070n 0 1024.170n {vdd} 1034.070n {vdd} 1034.170n 0 1044.080n 0
+ 1044.180n {vdd} 1054.080n {vdd} 1054.180n 0 1064.080n 0 1064.180n {vdd} 1074.080n {vdd}
+ 1074.180n 0 1084.090n 0 1084.190n {vdd} 1094.090n {vdd} 1094.190n 0 1104.090n 0
+ 1104.190n {vdd} 1114.090n {vdd} 1114.190n 0 1124.100n 0 1124.200n {vdd} 1134.100n {vdd}
+ 1134.200n 0 1144.100n 0 1144.200n {vdd} 1154.100n {vdd} 1154.200n 0 1164.110n 0
+ 1164.210n {vdd} 1174.110n {vdd} 1174.210n 0 1184.110n 0 1184.210n {vdd} 1194.110n {vdd}
+ 1194.210n 0 1204.120n 0 1204.220n {vdd} 1214.120n {vdd} 1214.220n 0 1224.120n 0
+ 1224.220n {vdd} 1234.120n {vdd} 1234.220n 0 1244.130n 0 1244.230n {vdd} 1254.130n {vdd}
+ 1254.230n 0 1264.130n 0 1264.230n {vdd} 1274.130n {vdd} 1274.230n 0 1284.140n 0
+ 1284.240n {vdd} 1294.140n {vdd} 1294.240n 0 1304.140n 0 1304.240n {vdd} 1314.140n {vdd}
+ 1314.240n 0 1324.150n 0 1324.250n {vdd} 1334.150n {vdd} 1334.250n 0 1344.150n 0
+ 1344.250n {vdd} 1354.150n {vdd} 1354.250n 0 1364.160n 0 1364.260n {vdd} 1374.160n {vdd}
+ 1374.260n 0 1384.160n 0 1384.260n {vdd} 1394.160n {vdd} 1394.260n 0 1404.170n 0
+ 1404.270n {vdd} 1414.170n {vdd} 1414.270n 0 1424.170n 0 1424.270n {vdd} 1434.170n {vdd}
+ 1434.270n 0 1444.180n 0 1444.280n {vdd} 1454.180n {vdd} 1454.280n 0 1464.180n 0
+ 1464.280n {vdd} 1474.180n {vdd} 1474.280n 0 1484.190n 0 1484.290n {vdd} 1494.190n {vdd}
+ 1494.290n 0 1504.190n 0 1504.290n {vdd} 1514.190n {vdd} 1514.290n 0 1524.200n 0
+ 1524.300n {vdd} 1534.200n {vdd} 1534.300n 0 1544.200n 0 1544.300n {vdd} 1554.200n {vdd}
+ 1554.300n 0 1564.210n 0 1564.310n {vdd} 1574.210n {vdd} 1574.310n 0 1584.210n 0
+ 1584.310n {vdd} 1594.210n {vdd} 1594.310n 0 1604.220n 0 1604.320n {vdd} 1614.220n {vdd}
+ 1614.320n 0 1624.220n 0 1624.320n {vdd} 1634.220n {vdd} 1634.320n 0 1644.230n 0
+ 1644.330n {vdd} 1654.230n {vdd} 1654.330n 0 1664.230n 0 1664.330n {vdd} 1674.230n {vdd}
+ 1674.330n 0 1684.240n 0 1684.340n {vdd} 1694.240n {vdd} 1694.340n 0 1704.240n 0
+ 1704.340n {vdd} 1714.240n {vdd} 1714.340n 0 1724.250n 0 1724.350n {vdd} 1734.250n {vdd}
+ 1734.350n 0 1744.250n 0 1744.350n {vdd} 1754.250n {vdd} 1754.350n 0 1764.300n 0
+ 1764.400n {vdd} 1774.300n {vdd} 1774.400n 0 1784.300n 0 1784.400n {vdd} 1794.300n {vdd}
+ 1794.400n 0 1804.350n 0 1804.450n {vdd} 1814.350n {vdd} 1814.450n 0 1824.350n 0
+ 1824.450n {vdd} 1834.350n {vdd} 1834.450n 0 1844.400n 0 1844.500n {vdd} 1854.400n {vdd}
+ 1854.500n 0 1864.400n 0 1864.500n {vdd} 1874.400n {vdd} 1874.500n 0 1884.450n 0
+ 1884.550n {vdd} 1894.450n {vdd} 1894.550n 0 1904.450n 0 1904.550n {vdd} 1914.450n {vdd}
+ 1914.550n 0 1924.500n 0 1924.600n {vdd} 1934.500n {vdd} 1934.600n 0 1944.500n 0
+ 1944.600n {vdd} 1954.500n {vdd} 1954.600n 0)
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
tran 1p 1964n 0 50p
wrdata sweep.txt v(ref) v(fb) v(up) v(dn) i(vhold)

.endc
.end
