Tapro bias and band legs at DC: bias currents and the tuning current in three bands
vdd avdd 0 {vdd}
ven en 0 {vdd}
vc vctrl 0 0.6
vd drain 0 0.6

xbias avdd 0 en vbn vbp tapro_bias

* copies of the bias outputs into 0.6 V, sized like od and p3
xcn dn vbn 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vcn drain dn 0
xcp dp vbp avdd avdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
vcp dp drain 0

* band legs at codes 0, 3 and 7, each tuning current copied into 0.6 V by a device like nt
xb0 avdd 0 en vctrl vbn 0 0 0 tune0 tapro_bands
xb3 avdd 0 en vctrl vbn avdd avdd 0 tune3 tapro_bands
xb7 avdd 0 en vctrl vbn avdd avdd avdd tune7 tapro_bands
xt0 dt0 tune0 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xt3 dt3 tune3 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xt7 dt7 tune7 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
vt0 drain dt0 0
vt3 drain dt3 0
vt7 drain dt7 0

.control
set num_threads=1
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let bias_out_ua = i(vcn)*1e6
let bias_core_ua = i(vcp)*1e6
let tune_code0_ua = i(vt0)*1e6
let tune_code3_ua = i(vt3)*1e6
let tune_code7_ua = i(vt7)*1e6
print vbn_v vbp_v bias_out_ua bias_core_ua tune_code0_ua tune_code3_ua tune_code7_ua
.endc
.end
