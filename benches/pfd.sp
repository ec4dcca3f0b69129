* Phase detector and pump bench: pulse transfer, offset, trim currents and frequency detection
.include spice/tapro_refbuf.spice
.include spice/tapro_pfd.spice
.include spice/tapro_cp.spice

.param swamp=1 fdamp=0 fdper=20n fdhigh=10n
.param code0=0 code1=0 code2=0 dnside=0

* supplies
vavdd avdd 0 {vdd}
vpumpen pumpen 0 {vdd}

* reference, 50 ohm source with 100 ps edges, rising at 4 ns and every 20 ns
vrefsrc refsrc 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
rrefsrc refsrc refin 50
xrefbuf avdd 0 refin ref tapro_refbuf
cref ref 0 10f

* feedback, driven the same way. In the phase sweep fb follows the reference for two cycles, then
* steps once a cycle from -400 to +300 ps, 5 ps apart from -130 to +120 ps. The frequency runs
* replace the sweep by a clock 20% fast or slow.
vfbsweep fbmid 0 pwl(
+ 0 0 4.000n 0 4.100n {swamp*vdd} 14.000n {swamp*vdd} 14.100n 0 24.000n 0 24.100n {swamp*vdd}
+ 34.000n {swamp*vdd} 34.100n 0 43.600n 0 43.700n {swamp*vdd} 53.600n {swamp*vdd} 53.700n 0 63.700n 0
+ 63.800n {swamp*vdd} 73.700n {swamp*vdd} 73.800n 0 83.750n 0 83.850n {swamp*vdd} 93.750n {swamp*vdd}
+ 93.850n 0 103.800n 0 103.900n {swamp*vdd} 113.800n {swamp*vdd} 113.900n 0 123.850n 0 123.950n {swamp*vdd}
+ 133.850n {swamp*vdd} 133.950n 0 143.870n 0 143.970n {swamp*vdd} 153.870n {swamp*vdd} 153.970n 0 163.875n 0
+ 163.975n {swamp*vdd} 173.875n {swamp*vdd} 173.975n 0 183.880n 0 183.980n {swamp*vdd} 193.880n {swamp*vdd}
+ 193.980n 0 203.885n 0 203.985n {swamp*vdd} 213.885n {swamp*vdd} 213.985n 0 223.890n 0 223.990n {swamp*vdd}
+ 233.890n {swamp*vdd} 233.990n 0 243.895n 0 243.995n {swamp*vdd} 253.895n {swamp*vdd} 253.995n 0 263.900n 0
+ 264.000n {swamp*vdd} 273.900n {swamp*vdd} 274.000n 0 283.905n 0 284.005n {swamp*vdd} 293.905n {swamp*vdd}
+ 294.005n 0 303.910n 0 304.010n {swamp*vdd} 313.910n {swamp*vdd} 314.010n 0 323.915n 0 324.015n {swamp*vdd}
+ 333.915n {swamp*vdd} 334.015n 0 343.920n 0 344.020n {swamp*vdd} 353.920n {swamp*vdd} 354.020n 0 363.925n 0
+ 364.025n {swamp*vdd} 373.925n {swamp*vdd} 374.025n 0 383.930n 0 384.030n {swamp*vdd} 393.930n {swamp*vdd}
+ 394.030n 0 403.935n 0 404.035n {swamp*vdd} 413.935n {swamp*vdd} 414.035n 0 423.940n 0 424.040n {swamp*vdd}
+ 433.940n {swamp*vdd} 434.040n 0 443.945n 0 444.045n {swamp*vdd} 453.945n {swamp*vdd} 454.045n 0 463.950n 0
+ 464.050n {swamp*vdd} 473.950n {swamp*vdd} 474.050n 0 483.955n 0 484.055n {swamp*vdd} 493.955n {swamp*vdd}
+ 494.055n 0 503.960n 0 504.060n {swamp*vdd} 513.960n {swamp*vdd} 514.060n 0 523.965n 0 524.065n {swamp*vdd}
+ 533.965n {swamp*vdd} 534.065n 0 543.970n 0 544.070n {swamp*vdd} 553.970n {swamp*vdd} 554.070n 0 563.975n 0
+ 564.075n {swamp*vdd} 573.975n {swamp*vdd} 574.075n 0 583.980n 0 584.080n {swamp*vdd} 593.980n {swamp*vdd}
+ 594.080n 0 603.985n 0 604.085n {swamp*vdd} 613.985n {swamp*vdd} 614.085n 0 623.990n 0 624.090n {swamp*vdd}
+ 633.990n {swamp*vdd} 634.090n 0 643.995n 0 644.095n {swamp*vdd} 653.995n {swamp*vdd} 654.095n 0 664.000n 0
+ 664.100n {swamp*vdd} 674.000n {swamp*vdd} 674.100n 0 684.005n 0 684.105n {swamp*vdd} 694.005n {swamp*vdd}
+ 694.105n 0 704.010n 0 704.110n {swamp*vdd} 714.010n {swamp*vdd} 714.110n 0 724.015n 0 724.115n {swamp*vdd}
+ 734.015n {swamp*vdd} 734.115n 0 744.020n 0 744.120n {swamp*vdd} 754.020n {swamp*vdd} 754.120n 0 764.025n 0
+ 764.125n {swamp*vdd} 774.025n {swamp*vdd} 774.125n 0 784.030n 0 784.130n {swamp*vdd} 794.030n {swamp*vdd}
+ 794.130n 0 804.035n 0 804.135n {swamp*vdd} 814.035n {swamp*vdd} 814.135n 0 824.040n 0 824.140n {swamp*vdd}
+ 834.040n {swamp*vdd} 834.140n 0 844.045n 0 844.145n {swamp*vdd} 854.045n {swamp*vdd} 854.145n 0 864.050n 0
+ 864.150n {swamp*vdd} 874.050n {swamp*vdd} 874.150n 0 884.055n 0 884.155n {swamp*vdd} 894.055n {swamp*vdd}
+ 894.155n 0 904.060n 0 904.160n {swamp*vdd} 914.060n {swamp*vdd} 914.160n 0 924.065n 0 924.165n {swamp*vdd}
+ 934.065n {swamp*vdd} 934.165n 0 944.070n 0 944.170n {swamp*vdd} 954.070n {swamp*vdd} 954.170n 0 964.075n 0
+ 964.175n {swamp*vdd} 974.075n {swamp*vdd} 974.175n 0 984.080n 0 984.180n {swamp*vdd} 994.080n {swamp*vdd}
+ 994.180n 0 1004.085n 0 1004.185n {swamp*vdd} 1014.085n {swamp*vdd} 1014.185n 0 1024.090n 0
+ 1024.190n {swamp*vdd} 1034.090n {swamp*vdd} 1034.190n 0 1044.095n 0 1044.195n {swamp*vdd}
+ 1054.095n {swamp*vdd} 1054.195n 0 1064.100n 0 1064.200n {swamp*vdd} 1074.100n {swamp*vdd} 1074.200n 0
+ 1084.105n 0 1084.205n {swamp*vdd} 1094.105n {swamp*vdd} 1094.205n 0 1104.110n 0 1104.210n {swamp*vdd}
+ 1114.110n {swamp*vdd} 1114.210n 0 1124.115n 0 1124.215n {swamp*vdd} 1134.115n {swamp*vdd} 1134.215n 0
+ 1144.120n 0 1144.220n {swamp*vdd} 1154.120n {swamp*vdd} 1154.220n 0 1164.150n 0 1164.250n {swamp*vdd}
+ 1174.150n {swamp*vdd} 1174.250n 0 1184.200n 0 1184.300n {swamp*vdd} 1194.200n {swamp*vdd} 1194.300n 0
+ 1204.250n 0 1204.350n {swamp*vdd} 1214.250n {swamp*vdd} 1214.350n 0 1224.300n 0 1224.400n {swamp*vdd}
+ 1234.300n {swamp*vdd} 1234.400n 0)
vfbfd fbsrc fbmid pulse(0 {fdamp*vdd} 4n 100p 100p {fdhigh} {fdper})
rfbsrc fbsrc fbin 50
xfbbuf avdd 0 fbin fb tapro_refbuf
cfb fb 0 20f

* phase detector and pump, trim code 3, vctrl held at 0.6 V
xpfd avdd 0 ref fb up dn tapro_pfd
cup up 0 3f
cdn dn 0 3f
xcp avdd 0 pumpen up dn avdd avdd 0 vctrl tapro_cp
vhold vctrl 0 0.6

* a second pump, switches forced on, for the trim and matching sweeps
vdcup dcup 0 {dnside*vdd}
vdcdn dcdn 0 {dnside*vdd}
vcode0 dct0 0 {code0*vdd}
vcode1 dct1 0 {code1*vdd}
vcode2 dct2 0 {code2*vdd}
xcpdc avdd 0 pumpen dcup dcdn dct0 dct1 dct2 dcctrl tapro_cp
vdcctrl dcctrl 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* up and dn currents of each trim code over vctrl 0.25 to 0.95 V
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up0.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn0.txt -i(vdcctrl)
alterparam code0=1
alterparam code1=0
alterparam code2=0
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up1.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn1.txt -i(vdcctrl)
alterparam code0=0
alterparam code1=1
alterparam code2=0
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up2.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn2.txt -i(vdcctrl)
alterparam code0=1
alterparam code1=1
alterparam code2=0
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up3.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn3.txt -i(vdcctrl)
alterparam code0=0
alterparam code1=0
alterparam code2=1
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up4.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn4.txt -i(vdcctrl)
alterparam code0=1
alterparam code1=0
alterparam code2=1
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up5.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn5.txt -i(vdcctrl)
alterparam code0=0
alterparam code1=1
alterparam code2=1
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up6.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn6.txt -i(vdcctrl)
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam dnside=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_up7.txt i(vdcctrl)
alterparam dnside=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata pump_dn7.txt -i(vdcctrl)

* phase sweep
tran 1p 1244n 0 50p
wrdata sweep.txt v(ref) v(fb) v(up) v(dn) i(vhold)

* frequency detection, fb 20% fast and 20% slow at the duty cycle of div456's output for each N
alterparam swamp=0
alterparam fdamp=1
alterparam fdper=16.6667n
alterparam fdhigh=8.33333n
reset
tran 1p 464n 0 50p
wrdata fd_fast_n8.txt v(ref) v(fb) i(vhold)
alterparam fdper=24n
alterparam fdhigh=12n
reset
tran 1p 544n 0 50p
wrdata fd_slow_n8.txt v(ref) v(fb) i(vhold)
alterparam fdper=16.6667n
alterparam fdhigh=10n
reset
tran 1p 464n 0 50p
wrdata fd_fast_n10.txt v(ref) v(fb) i(vhold)
alterparam fdper=24n
alterparam fdhigh=14.4n
reset
tran 1p 544n 0 50p
wrdata fd_slow_n10.txt v(ref) v(fb) i(vhold)
alterparam fdper=16.6667n
alterparam fdhigh=11.1111n
reset
tran 1p 464n 0 50p
wrdata fd_fast_n12.txt v(ref) v(fb) i(vhold)
alterparam fdper=24n
alterparam fdhigh=16n
reset
tran 1p 544n 0 50p
wrdata fd_slow_n12.txt v(ref) v(fb) i(vhold)
.endc
.end
