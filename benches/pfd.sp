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

* feedback, driven the same way. fb follows the reference for two cycles, then steps through the
* phases from -400 to +500 ps, 10 ps apart from 0 to 180 ps and 20 ps apart from -160 to +340 ps.
* A phase that a figure reads is held for two cycles, so that the second follows one of the same
* phase as in lock, and any other phase for one. Written by scripts/pfd_sweep.py.
vfbsweep fbmid 0 pwl(
+ 0 0 4.000n 0 4.100n {vdd} 14.000n {vdd} 14.100n 0 24.000n 0
+ 24.100n {vdd} 34.000n {vdd} 34.100n 0 43.600n 0 43.700n {vdd} 53.600n {vdd}
+ 53.700n 0 63.700n 0 63.800n {vdd} 73.700n {vdd} 73.800n 0 83.800n 0
+ 83.900n {vdd} 93.800n {vdd} 93.900n 0 103.840n 0 103.940n {vdd} 113.840n {vdd}
+ 113.940n 0 123.840n 0 123.940n {vdd} 133.840n {vdd} 133.940n 0 143.860n 0
+ 143.960n {vdd} 153.860n {vdd} 153.960n 0 163.860n 0 163.960n {vdd} 173.860n {vdd}
+ 173.960n 0 183.880n 0 183.980n {vdd} 193.880n {vdd} 193.980n 0 203.880n 0
+ 203.980n {vdd} 213.880n {vdd} 213.980n 0 223.900n 0 224.000n {vdd} 233.900n {vdd}
+ 234.000n 0 243.900n 0 244.000n {vdd} 253.900n {vdd} 254.000n 0 263.920n 0
+ 264.020n {vdd} 273.920n {vdd} 274.020n 0 283.920n 0 284.020n {vdd} 293.920n {vdd}
+ 294.020n 0 303.940n 0 304.040n {vdd} 313.940n {vdd} 314.040n 0 323.940n 0
+ 324.040n {vdd} 333.940n {vdd} 334.040n 0 343.960n 0 344.060n {vdd} 353.960n {vdd}
+ 354.060n 0 363.960n 0 364.060n {vdd} 373.960n {vdd} 374.060n 0 383.980n 0
+ 384.080n {vdd} 393.980n {vdd} 394.080n 0 404.000n 0 404.100n {vdd} 414.000n {vdd}
+ 414.100n 0 424.010n 0 424.110n {vdd} 434.010n {vdd} 434.110n 0 444.020n 0
+ 444.120n {vdd} 454.020n {vdd} 454.120n 0 464.030n 0 464.130n {vdd} 474.030n {vdd}
+ 474.130n 0 484.030n 0 484.130n {vdd} 494.030n {vdd} 494.130n 0 504.040n 0
+ 504.140n {vdd} 514.040n {vdd} 514.140n 0 524.040n 0 524.140n {vdd} 534.040n {vdd}
+ 534.140n 0 544.050n 0 544.150n {vdd} 554.050n {vdd} 554.150n 0 564.050n 0
+ 564.150n {vdd} 574.050n {vdd} 574.150n 0 584.060n 0 584.160n {vdd} 594.060n {vdd}
+ 594.160n 0 604.060n 0 604.160n {vdd} 614.060n {vdd} 614.160n 0 624.070n 0
+ 624.170n {vdd} 634.070n {vdd} 634.170n 0 644.070n 0 644.170n {vdd} 654.070n {vdd}
+ 654.170n 0 664.080n 0 664.180n {vdd} 674.080n {vdd} 674.180n 0 684.080n 0
+ 684.180n {vdd} 694.080n {vdd} 694.180n 0 704.090n 0 704.190n {vdd} 714.090n {vdd}
+ 714.190n 0 724.090n 0 724.190n {vdd} 734.090n {vdd} 734.190n 0 744.100n 0
+ 744.200n {vdd} 754.100n {vdd} 754.200n 0 764.100n 0 764.200n {vdd} 774.100n {vdd}
+ 774.200n 0 784.110n 0 784.210n {vdd} 794.110n {vdd} 794.210n 0 804.110n 0
+ 804.210n {vdd} 814.110n {vdd} 814.210n 0 824.120n 0 824.220n {vdd} 834.120n {vdd}
+ 834.220n 0 844.120n 0 844.220n {vdd} 854.120n {vdd} 854.220n 0 864.130n 0
+ 864.230n {vdd} 874.130n {vdd} 874.230n 0 884.130n 0 884.230n {vdd} 894.130n {vdd}
+ 894.230n 0 904.140n 0 904.240n {vdd} 914.140n {vdd} 914.240n 0 924.140n 0
+ 924.240n {vdd} 934.140n {vdd} 934.240n 0 944.150n 0 944.250n {vdd} 954.150n {vdd}
+ 954.250n 0 964.150n 0 964.250n {vdd} 974.150n {vdd} 974.250n 0 984.160n 0
+ 984.260n {vdd} 994.160n {vdd} 994.260n 0 1004.160n 0 1004.260n {vdd} 1014.160n {vdd}
+ 1014.260n 0 1024.170n 0 1024.270n {vdd} 1034.170n {vdd} 1034.270n 0 1044.180n 0
+ 1044.280n {vdd} 1054.180n {vdd} 1054.280n 0 1064.200n 0 1064.300n {vdd} 1074.200n {vdd}
+ 1074.300n 0 1084.220n 0 1084.320n {vdd} 1094.220n {vdd} 1094.320n 0 1104.240n 0
+ 1104.340n {vdd} 1114.240n {vdd} 1114.340n 0 1124.240n 0 1124.340n {vdd} 1134.240n {vdd}
+ 1134.340n 0 1144.260n 0 1144.360n {vdd} 1154.260n {vdd} 1154.360n 0 1164.260n 0
+ 1164.360n {vdd} 1174.260n {vdd} 1174.360n 0 1184.280n 0 1184.380n {vdd} 1194.280n {vdd}
+ 1194.380n 0 1204.280n 0 1204.380n {vdd} 1214.280n {vdd} 1214.380n 0 1224.300n 0
+ 1224.400n {vdd} 1234.300n {vdd} 1234.400n 0 1244.300n 0 1244.400n {vdd} 1254.300n {vdd}
+ 1254.400n 0 1264.320n 0 1264.420n {vdd} 1274.320n {vdd} 1274.420n 0 1284.320n 0
+ 1284.420n {vdd} 1294.320n {vdd} 1294.420n 0 1304.340n 0 1304.440n {vdd} 1314.340n {vdd}
+ 1314.440n 0 1324.340n 0 1324.440n {vdd} 1334.340n {vdd} 1334.440n 0 1344.400n 0
+ 1344.500n {vdd} 1354.400n {vdd} 1354.500n 0 1364.400n 0 1364.500n {vdd} 1374.400n {vdd}
+ 1374.500n 0 1384.500n 0 1384.600n {vdd} 1394.500n {vdd} 1394.600n 0)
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
tran 1p 1404n 0 1n
wrdata sweep.txt v(ref) v(fb) v(up) v(dn) i(vhold)

.endc
.end
