* Switched-source charge pump, Icp = (6 + code) x (AVDD/4)/Rref, up active low, dn active high
.subckt tapro_cp avdd vss en up dn t0 t1 t2 vctrl

* enable and code inverters
Xenbp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                            $ logic
Xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                            $ logic
Xt0bp t0b t0 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                            $ logic
Xt0bn t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                            $ logic
Xt1bp t1b t1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                            $ logic
Xt1bn t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                            $ logic
Xt2bp t2b t2 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                            $ logic
Xt2bn t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                            $ logic

* AVDD/4 from a high-ohmic divider, about 1.2 uA while enabled
Xdivsw divtop enb avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                         $ drops under 1 mV at 1.2 uA
Xdiv3 divtop div2 vss rppd w=0.5u l=500u                                                                               $ 254 kohm, three above the tap
Xdiv2 div2 div1 vss rppd w=0.5u l=500u                                                                                 $ 254 kohm
Xdiv1 div1 vref vss rppd w=0.5u l=500u                                                                                 $ 254 kohm
Xdiv0 vref vss vss rppd w=0.5u l=500u                                                                                  $ 254 kohm, one below the tap

* OTA that forces vref across Rref
Xtailsw tailtop enb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                       $ tail current switch
Xtailr1 tailtop tailmid vss rppd w=0.5u l=500u                                                                         $ about 0.9 uA of tail with the pair near 0.75 V
Xtailr2 tailmid tail vss rppd w=0.5u l=500u                                                                            $ second half of the tail resistor
Xota1 ota1 vref tail avdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                              $ input pair, 2 mV sigma offset is 0.7% of I0
Xota2 otaout vr tail avdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                              $ input pair, matched to ota1
Xota3 ota1 ota1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                              $ mirror load, gate near the follower gate to null the offset
Xota4 otaout ota1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                            $ mirror load, matched to ota3
Xcomp otaout vss cap_cmim w=14u l=14u                                                                                   $ 0.3 pF, dominant pole of the forcing loop
Xotaoff otaout enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                      $ holds the follower off while disabled
Xfollow vbp otaout vr vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u                           $ source follower onto Rref, weak inversion
Xrref0 vr rref1 vss rppd w=1u l=81.5u                                                                                  $ Rref, ten units of 21 kohm, the width of the filter's R1
Xrref1 rref1 rref2 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref2 rref2 rref3 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref3 rref3 rref4 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref4 rref4 rref5 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref5 rref5 rref6 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref6 rref6 rref7 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref7 rref7 rref8 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref8 rref8 rref9 vss rppd w=1u l=81.5u                                                                               $ Rref
Xrref9 rref9 vss vss rppd w=1u l=81.5u                                                                                 $ Rref

* bias lines
Xref0 vbp vbp avdd avdd sg13_lv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                             $ I0 diode, unit of every up leg
Xvbpoff vbp en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ turns every up leg off while disabled
Xref1 vbn vbp avdd avdd sg13_lv_pmos w=15.6u l=2u ng=1 ad=5.304p as=5.304p pd=31.88u ps=31.88u                         $ copies I0 into the dn diode
Xrefnb refnm vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                               $ self-cascode diode, unit of every dn leg
Xrefnt vbn vbn refnm vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                             $ self-cascode diode, upper device
Xvbnoff vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         $ turns every dn leg off while disabled

* up legs, base of six units and binary legs switched at the gate
Xupbase upsum vbp avdd avdd sg13_lv_pmos w=96u l=2u ng=6 ad=16.32p as=21.76p pd=98.04u ps=130.7u                       $ six units
Xupon0 upg0 t0b vbp avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ connects leg 0 to vbp
Xupoff0 upg0 t0 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                         $ parks leg 0 at avdd
Xupleg0 upsum upg0 avdd avdd sg13_lv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                        $ 1 unit
Xupon1 upg1 t1b vbp avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ connects leg 1 to vbp
Xupoff1 upg1 t1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                         $ parks leg 1 at avdd
Xupleg1 upsum upg1 avdd avdd sg13_lv_pmos w=32u l=2u ng=2 ad=5.44p as=10.88p pd=32.68u ps=65.36u                       $ 2 units
Xupon2 upg2 t2b vbp avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ connects leg 2 to vbp
Xupoff2 upg2 t2 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                         $ parks leg 2 at avdd
Xupleg2 upsum upg2 avdd avdd sg13_lv_pmos w=64u l=2u ng=4 ad=10.88p as=16.32p pd=65.36u ps=98.04u                      $ 4 units
Xupsw vctrl up upsum avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                           $ narrow, its saturation current sets the dump rate of a short pulse

* dn legs, self-cascode units
Xdnbaseb dnbm vbn vss vss sg13_lv_nmos w=12u l=4u ng=6 ad=2.04p as=2.72p pd=14.04u ps=18.72u                           $ six units
Xdnbaset dnsum vbn dnbm vss sg13_lv_nmos w=48u l=1u ng=6 ad=8.16p as=10.88p pd=50.04u ps=66.72u                        $ six units, upper device
Xdnon0 dng0 t0 vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          $ connects leg 0 to vbn
Xdnoff0 dng0 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                        $ parks leg 0 at vss
Xdnleg0b dnm0 dng0 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                             $ 1 unit
Xdnleg0t dnsum dng0 dnm0 vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                         $ 1 unit, upper device
Xdnon1 dng1 t1 vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          $ connects leg 1 to vbn
Xdnoff1 dng1 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                        $ parks leg 1 at vss
Xdnleg1b dnm1 dng1 vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u                             $ 2 units
Xdnleg1t dnsum dng1 dnm1 vss sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u                        $ 2 units, upper device
Xdnon2 dng2 t2 vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          $ connects leg 2 to vbn
Xdnoff2 dng2 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                        $ parks leg 2 at vss
Xdnleg2b dnm2 dng2 vss vss sg13_lv_nmos w=8u l=4u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u                            $ 4 units
Xdnleg2t dnsum dng2 dnm2 vss sg13_lv_nmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u                        $ 4 units, upper device
Xdnsw vctrl dn dnsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ narrow, its saturation current sets the dump rate of a short pulse
.ends tapro_cp
