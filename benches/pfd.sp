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
* for two cycles, from -400 to +500 ps, 10 ps apart from 0 to 180 ps and 20 ps apart from -160 to
* +340 ps, so that the second cycle of each phase follows one of the same phase as in lock.
* Written by scripts/pfd_sweep.py.
vfbsweep fbmid 0 pwl(
+ 0 0 4.000n 0 4.100n {vdd} 14.000n {vdd} 14.100n 0 24.000n 0
+ 24.100n {vdd} 34.000n {vdd} 34.100n 0 43.600n 0 43.700n {vdd} 53.600n {vdd}
+ 53.700n 0 63.600n 0 63.700n {vdd} 73.600n {vdd} 73.700n 0 83.700n 0
+ 83.800n {vdd} 93.700n {vdd} 93.800n 0 103.700n 0 103.800n {vdd} 113.700n {vdd}
+ 113.800n 0 123.800n 0 123.900n {vdd} 133.800n {vdd} 133.900n 0 143.800n 0
+ 143.900n {vdd} 153.800n {vdd} 153.900n 0 163.840n 0 163.940n {vdd} 173.840n {vdd}
+ 173.940n 0 183.840n 0 183.940n {vdd} 193.840n {vdd} 193.940n 0 203.860n 0
+ 203.960n {vdd} 213.860n {vdd} 213.960n 0 223.860n 0 223.960n {vdd} 233.860n {vdd}
+ 233.960n 0 243.880n 0 243.980n {vdd} 253.880n {vdd} 253.980n 0 263.880n 0
+ 263.980n {vdd} 273.880n {vdd} 273.980n 0 283.900n 0 284.000n {vdd} 293.900n {vdd}
+ 294.000n 0 303.900n 0 304.000n {vdd} 313.900n {vdd} 314.000n 0 323.920n 0
+ 324.020n {vdd} 333.920n {vdd} 334.020n 0 343.920n 0 344.020n {vdd} 353.920n {vdd}
+ 354.020n 0 363.940n 0 364.040n {vdd} 373.940n {vdd} 374.040n 0 383.940n 0
+ 384.040n {vdd} 393.940n {vdd} 394.040n 0 403.960n 0 404.060n {vdd} 413.960n {vdd}
+ 414.060n 0 423.960n 0 424.060n {vdd} 433.960n {vdd} 434.060n 0 443.980n 0
+ 444.080n {vdd} 453.980n {vdd} 454.080n 0 463.980n 0 464.080n {vdd} 473.980n {vdd}
+ 474.080n 0 484.000n 0 484.100n {vdd} 494.000n {vdd} 494.100n 0 504.000n 0
+ 504.100n {vdd} 514.000n {vdd} 514.100n 0 524.010n 0 524.110n {vdd} 534.010n {vdd}
+ 534.110n 0 544.010n 0 544.110n {vdd} 554.010n {vdd} 554.110n 0 564.020n 0
+ 564.120n {vdd} 574.020n {vdd} 574.120n 0 584.020n 0 584.120n {vdd} 594.020n {vdd}
+ 594.120n 0 604.030n 0 604.130n {vdd} 614.030n {vdd} 614.130n 0 624.030n 0
+ 624.130n {vdd} 634.030n {vdd} 634.130n 0 644.040n 0 644.140n {vdd} 654.040n {vdd}
+ 654.140n 0 664.040n 0 664.140n {vdd} 674.040n {vdd} 674.140n 0 684.050n 0
+ 684.150n {vdd} 694.050n {vdd} 694.150n 0 704.050n 0 704.150n {vdd} 714.050n {vdd}
+ 714.150n 0 724.060n 0 724.160n {vdd} 734.060n {vdd} 734.160n 0 744.060n 0
+ 744.160n {vdd} 754.060n {vdd} 754.160n 0 764.070n 0 764.170n {vdd} 774.070n {vdd}
+ 774.170n 0 784.070n 0 784.170n {vdd} 794.070n {vdd} 794.170n 0 804.080n 0
+ 804.180n {vdd} 814.080n {vdd} 814.180n 0 824.080n 0 824.180n {vdd} 834.080n {vdd}
+ 834.180n 0 844.090n 0 844.190n {vdd} 854.090n {vdd} 854.190n 0 864.090n 0
+ 864.190n {vdd} 874.090n {vdd} 874.190n 0 884.100n 0 884.200n {vdd} 894.100n {vdd}
+ 894.200n 0 904.100n 0 904.200n {vdd} 914.100n {vdd} 914.200n 0 924.110n 0
+ 924.210n {vdd} 934.110n {vdd} 934.210n 0 944.110n 0 944.210n {vdd} 954.110n {vdd}
+ 954.210n 0 964.120n 0 964.220n {vdd} 974.120n {vdd} 974.220n 0 984.120n 0
+ 984.220n {vdd} 994.120n {vdd} 994.220n 0 1004.130n 0 1004.230n {vdd} 1014.130n {vdd}
+ 1014.230n 0 1024.130n 0 1024.230n {vdd} 1034.130n {vdd} 1034.230n 0 1044.140n 0
+ 1044.240n {vdd} 1054.140n {vdd} 1054.240n 0 1064.140n 0 1064.240n {vdd} 1074.140n {vdd}
+ 1074.240n 0 1084.150n 0 1084.250n {vdd} 1094.150n {vdd} 1094.250n 0 1104.150n 0
+ 1104.250n {vdd} 1114.150n {vdd} 1114.250n 0 1124.160n 0 1124.260n {vdd} 1134.160n {vdd}
+ 1134.260n 0 1144.160n 0 1144.260n {vdd} 1154.160n {vdd} 1154.260n 0 1164.170n 0
+ 1164.270n {vdd} 1174.170n {vdd} 1174.270n 0 1184.170n 0 1184.270n {vdd} 1194.170n {vdd}
+ 1194.270n 0 1204.180n 0 1204.280n {vdd} 1214.180n {vdd} 1214.280n 0 1224.180n 0
+ 1224.280n {vdd} 1234.180n {vdd} 1234.280n 0 1244.200n 0 1244.300n {vdd} 1254.200n {vdd}
+ 1254.300n 0 1264.200n 0 1264.300n {vdd} 1274.200n {vdd} 1274.300n 0 1284.220n 0
+ 1284.320n {vdd} 1294.220n {vdd} 1294.320n 0 1304.220n 0 1304.320n {vdd} 1314.220n {vdd}
+ 1314.320n 0 1324.240n 0 1324.340n {vdd} 1334.240n {vdd} 1334.340n 0 1344.240n 0
+ 1344.340n {vdd} 1354.240n {vdd} 1354.340n 0 1364.260n 0 1364.360n {vdd} 1374.260n {vdd}
+ 1374.360n 0 1384.260n 0 1384.360n {vdd} 1394.260n {vdd} 1394.360n 0 1404.280n 0
+ 1404.380n {vdd} 1414.280n {vdd} 1414.380n 0 1424.280n 0 1424.380n {vdd} 1434.280n {vdd}
+ 1434.380n 0 1444.300n 0 1444.400n {vdd} 1454.300n {vdd} 1454.400n 0 1464.300n 0
+ 1464.400n {vdd} 1474.300n {vdd} 1474.400n 0 1484.320n 0 1484.420n {vdd} 1494.320n {vdd}
+ 1494.420n 0 1504.320n 0 1504.420n {vdd} 1514.320n {vdd} 1514.420n 0 1524.340n 0
+ 1524.440n {vdd} 1534.340n {vdd} 1534.440n 0 1544.340n 0 1544.440n {vdd} 1554.340n {vdd}
+ 1554.440n 0 1564.400n 0 1564.500n {vdd} 1574.400n {vdd} 1574.500n 0 1584.400n 0
+ 1584.500n {vdd} 1594.400n {vdd} 1594.500n 0 1604.500n 0 1604.600n {vdd} 1614.500n {vdd}
+ 1614.600n 0 1624.500n 0 1624.600n {vdd} 1634.500n {vdd} 1634.600n 0)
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

* Phase sweep, the step following the truncation error with trtol at 1. At tt this gave a gain
* ratio of 0.872 and an offset of 97.8 ps against 0.877 and 96.0 ps with a fixed 5 ps step, where
* the fixed 100 ps step read 0.997 and 98.8 ps, in a little less CPU time.
option trtol=1
tran 1p 1644n 0 1n
wrdata sweep.txt v(ref) v(fb) v(up) v(dn) i(vhold)

.endc
.end
