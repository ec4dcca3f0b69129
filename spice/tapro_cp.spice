* Switched-source charge pump, Icp = (6 + code) x (AVDD/4)/Rref, up active low, dn active high
.subckt tapro_cp avdd vss en pump_en up dn assist_up assist_dn t0 t1 t2 vctrl zero

* enable, trim and assist inverters
Xenbp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                            $ logic
Xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                            $ logic
Xpebp pumpenb pump_en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                   $ logic
Xpebn pumpenb pump_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                   $ logic
Xaubp assistupb assist_up avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u               $ logic
Xaubn assistupb assist_up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ logic
Xupbp upb up avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                              $ drives the up clamp, light load on the detector
Xupbn upb up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                              $ drives the up clamp, light load on the detector
Xdnbp dnb dn avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                              $ drives the dn clamp, light load on the detector
Xdnbn dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                              $ drives the dn clamp, light load on the detector
Xadbp assistdnb assist_dn avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u               $ logic
Xadbn assistdnb assist_dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ logic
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
Xcomp otaout vss cap_cmim w=14u l=14u                                                                                  $ 0.3 pF, dominant pole of the forcing loop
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

* I0 diode and the trimmed reference branch, (6 + code) x I0 into the dn reference diode
Xref0 vbp vbp avdd avdd sg13_lv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                             $ I0 diode, unit of every trim leg
Xvbpoff vbp en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ turns the trim legs off while disabled
Xtrbase vbn vbp avdd avdd sg13_lv_pmos w=96u l=2u ng=6 ad=16.32p as=21.76p pd=98.04u ps=130.7u                         $ six units
Xtron0 trg0 t0b vbp avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ connects leg 0 to vbp, static
Xtroff0 trg0 t0 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                         $ parks leg 0 at avdd
Xtrleg0 vbn trg0 avdd avdd sg13_lv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                          $ 1 unit
Xtron1 trg1 t1b vbp avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ connects leg 1 to vbp, static
Xtroff1 trg1 t1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                         $ parks leg 1 at avdd
Xtrleg1 vbn trg1 avdd avdd sg13_lv_pmos w=32u l=2u ng=2 ad=5.44p as=10.88p pd=32.68u ps=65.36u                         $ 2 units
Xtron2 trg2 t2b vbp avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          $ connects leg 2 to vbp, static
Xtroff2 trg2 t2 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                         $ parks leg 2 at avdd
Xtrleg2 vbn trg2 avdd avdd sg13_lv_pmos w=64u l=2u ng=4 ad=10.88p as=16.32p pd=65.36u ps=98.04u                        $ 4 units

* dn reference diode, a replica of the dn output stage with its switch and enable held on
Xdnrt vbn vbn dnrm vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                              $ self-cascode upper device, as the dn output
Xdnrb dnrm vbn dnrs vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                                $ self-cascode lower device, as the dn output
Xdnrsw dnrs avdd dnre vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ replica of the dn switch
Xdnren dnre avdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                            $ replica of the dn enable
Xvbnoff vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         $ parks vbn at vss while disabled
Xvbncap vss vbn vss vss sg13_lv_nmos w=20u l=20u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u                              $ 5.5 pF, holds vbn against the switching of the source nodes

* copy of Icp into the up reference diode
Xcpyt vbpu vbn cpym vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                             $ replica of the dn output, upper device
Xcpyb cpym vbn cpys vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                                $ replica of the dn output, lower device
Xcpysw cpys avdd cpye vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ replica of the dn switch
Xcpyen cpye avdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                            $ replica of the dn enable
Xuprd vbpu vbpu uprs avdd sg13_lv_pmos w=12u l=0.35u ng=2 ad=4.08p as=2.28p pd=25.36u ps=12.76u                        $ up reference diode, as the up output
Xuprsw uprs vss upre avdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u                           $ replica of the up switch
Xupren upre vss avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u                        $ replica of the up enable
Xvbpuoff vbpu en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                        $ parks vbpu at avdd while disabled
Xvbpucap avdd vbpu avdd avdd sg13_lv_pmos w=20u l=20u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u                         $ 5.5 pF, holds vbpu against the switching of the source nodes

* replica of both outputs with their drains joined at rep, which the trim amplifier holds at vctrl
Xrupen rupe vss avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u                        $ replica of the up enable
Xrupsw rups vss rupe avdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u                           $ replica of the up switch
Xrup rep vbpu rups avdd sg13_lv_pmos w=12u l=0.35u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u                          $ replica of the up output
Xrdnt rep vbn rdnm vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                              $ replica of the dn output, upper device
Xrdnb rdnm vbn rdns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                                $ replica of the dn output, lower device
Xrdnsw rdns avdd rdne vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ replica of the dn switch
Xrdnen rdne avdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                            $ replica of the dn enable
Xrepcap rep vss cap_cmim w=36.5u l=36.5u                                                                               $ 2 pF, dominant pole of the trim loop

* trim amplifier, a current into the up diode that moves vbpu until rep sits at vctrl.
* An NMOS pair covers vctrl above about 0.45 V and a PMOS pair below about 0.65 V.
Xtnin1 tnm rep tntail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                              $ NMOS input pair
Xtnin2 vbpu vctrl tntail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ NMOS input pair, on vctrl
Xtnld1 tnm tnm avdd avdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               $ mirror into vbpu
Xtnld2 vbpu tnm avdd avdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                              $ mirror into vbpu
Xtntail tntail vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             $ about Icp/4, so the reach scales with the trim
Xtpin1 tpm rep tptail avdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                             $ PMOS input pair
Xtpin2 vbpu vctrl tptail avdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                          $ PMOS input pair, on vctrl
Xtpld1 tpm tpm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                 $ mirror out of vbpu
Xtpld2 vbpu tpm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                $ mirror out of vbpu
Xtptail tptail vbp avdd avdd sg13_lv_pmos w=48u l=2u ng=3 ad=5.44p as=10.88p pd=32.68u ps=65.36u                       $ three I0 units

* rest levels of the open sources
* dnrest is the lower of vbn and vctrl and uprest the higher of vbpu and vctrl. Between the two lines an
* open source rests at its own gate line, as before, and beyond them at vctrl itself, because a source
* at the gate line would then conduct backwards. Each rest node has two followers that can only pull
* one way, on vctrl and on the gate line, and a fixed current the other way, so the follower with the
* further target turns fully off. Near the range ends the output conducts about 10 uS at zero drain
* voltage, so the vctrl followers are two-stage and self-cascoded for an offset well under 1 mV.

* dnrest, follower on vctrl
Xdatail datail vbp avdd avdd sg13_lv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                        $ one I0 unit
Xdafb dam dnrest dafx datail sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                         $ input on dnrest, upper device, wells at the tail for headroom
Xdafbb dafx dnrest datail datail sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                       $ input on dnrest, lower device
Xdain daout vctrl daix datail sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                        $ input on vctrl, small so that it adds little to vctrl
Xdainb daix vctrl datail datail sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                        $ input on vctrl, lower device
Xdald1 dam dam dalx vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                            $ self-cascode mirror, upper device
Xdald1b dalx dam vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               $ self-cascode mirror, lower device
Xdald2 daout dam daly vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                          $ self-cascode mirror, upper device
Xdald2b daly dam vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               $ self-cascode mirror, lower device
Xdacs dnrest daout dacsx vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u                      $ four mirror units for 2 x I0, so daout sits at dam
Xdacsb dacsx daout vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u                             $ four mirror units, lower devices
Xdacc dnrest daout cap_cmim w=14u l=14u                                                                                $ 0.3 pF, Miller compensation

* dnrest, follower on vbn
Xdbtail dbtail vbp avdd avdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                           $ a quarter I0 unit, a few mV of offset is harmless here
Xdbfb dbm dnrest dbtail dbtail sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                         $ input on dnrest
Xdbin dbout vbn dbtail dbtail sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                          $ input on vbn
Xdbld1 dbm dbm vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                 $ mirror
Xdbld2 dbout dbm vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               $ mirror
Xdbcs dnrest dbout vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                           $ pulls dnrest down to vbn
Xdbcc dnrest dbout cap_cmim w=8u l=8u                                                                                  $ 0.1 pF, Miller compensation

* dnrest, pull-up and hold
Xdrsrc dnrest vbp avdd avdd sg13_lv_pmos w=32u l=2u ng=2 ad=5.44p as=10.88p pd=32.68u ps=65.36u                        $ two I0 units, recharge dnrest after each dn pulse
Xdrcap dnrest vss cap_cmim w=26u l=26u                                                                                 $ 1 pF, takes the source node's charge after each pulse

* level shifters for the uprest followers, whose inputs would otherwise lack headroom at 0.95 V
Xusc avdd vctrl usc vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                                $ shifter on vctrl
Xusck usc vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                  $ shifter current
Xusb avdd vbpu usb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                                 $ shifter on vbpu
Xusbk usb vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                  $ shifter current
Xusf avdd uprest usf vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                               $ shifter on uprest, matched to the vctrl shifter
Xusfk usf vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                  $ shifter current

* uprest, follower on vctrl
Xuatail uatail vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             $ tail, about Icp/16
Xuafb uam usf uafx vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                             $ input on uprest, upper device
Xuafbb uafx usf uatail vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             $ input on uprest, lower device
Xuain uaout usc uaix vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                           $ input on vctrl, matched to the uprest input
Xuainb uaix usc uatail vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             $ input on vctrl, lower device
Xuald1 uam uam ualx avdd sg13_lv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                          $ self-cascode mirror, upper device
Xuald1b ualx uam avdd avdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                             $ self-cascode mirror, lower device
Xuald2 uaout uam ualy avdd sg13_lv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                        $ self-cascode mirror, upper device
Xuald2b ualy uam avdd avdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                             $ self-cascode mirror, lower device
Xuacs uprest uaout uacsx avdd sg13_lv_pmos w=128u l=0.5u ng=8 ad=21.76p as=27.2p pd=130.7u ps=163.4u                   $ eight mirror units, for the four tail units of Xursk
Xuacsb uacsx uaout avdd avdd sg13_lv_pmos w=32u l=2u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u                          $ eight mirror units, lower devices
Xuacc uprest uaout cap_cmim w=14u l=14u                                                                                $ 0.3 pF, Miller compensation

* uprest, follower on vbpu
Xubtail ubtail vbn vss vss sg13_lv_nmos w=1u l=16u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                            $ tail, a few mV of offset is harmless here
Xubfb ubm usf ubtail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                               $ input on uprest
Xubin ubout usb ubtail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                             $ input on vbpu
Xubld1 ubm ubm avdd avdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                               $ mirror
Xubld2 ubout ubm avdd avdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                             $ mirror
Xubcs uprest ubout avdd avdd sg13_lv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u                        $ pulls uprest up to vbpu
Xubcc uprest ubout cap_cmim w=8u l=8u                                                                                  $ 0.1 pF, Miller compensation

* uprest, pull-down and hold
Xursk uprest vbn vss vss sg13_lv_nmos w=4u l=8u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u                               $ about Icp/4, discharges uprest after each up pulse
Xurcap uprest vss cap_cmim w=26u l=26u                                                                                 $ 1 pF, takes the source node's charge after each pulse

* up output, switched in its source and clamped to uprest while off
Xupen upe pumpenb avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u                      $ static enable, wide so the switch draws on a stiff node
Xupsw ups up upe avdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u                               $ lifts the source node in about 40 ps, small to keep the detector's edge fast
Xupclamp ups upb uprest avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                        $ holds the source at uprest while up is high
Xupout vctrl vbpu ups avdd sg13_lv_pmos w=12u l=0.35u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u                       $ short for a small source node, wide to stay saturated at 0.19 V

* dn output, switched in its source and clamped to dnrest while off
Xdnen dne pump_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                           $ static enable, wide for a small drop
Xdnsw dns dn dne vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                                $ pulls the source node down in about 30 ps
Xdnclamp dns dnb dnrest vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                       $ holds the source at dnrest while dn is low
Xdnoutb dnm vbn dns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                                $ self-cascode lower device
Xdnoutt vctrl vbn dnm vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                           $ self-cascode upper device, raises the output resistance

* dn bleed of Icp/125, a copy in weak inversion so that it holds its current down to vctrl = 0.25 V.
* It runs all the time and is steered into vctrl while pump_en is high and into avdd otherwise,
* because a bleed switched in its source took about 100 ns to reach its current at ff
Xbleeden bleeds avdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                    $ always on, matched to the diode's replica enable
Xblref blp vbn vss vss sg13_lv_nmos w=0.3u l=47.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          $ long and narrow, near Icp/125 with its drain near 0.7 V
Xblpd blp blp avdd avdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                $ turns the bleed current round
Xblpm bln blp avdd avdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                $ turns the bleed current round
Xblden blds avdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                        $ replica of the bleed enable
Xbldb bldm bln blds vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                $ bleed diode, self-cascode lower device
Xbld bln bln bldm vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u                                $ bleed diode, self-cascode upper device
Xbleedb bleedm bln bleeds vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                          $ bleed, lower device, as the diode
Xbleed bleedd bln bleedm vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                           $ bleed, upper device, two fingers for a small drain on the steered node
Xbleedn bleedd pump_en vctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ passes the bleed to vctrl while pump_en is high
Xbleedp bleedd pumpenb vctrl avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ passes the bleed near the top of the range
Xbleedoff bleedd pump_en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                $ takes the bleed from avdd while pump_en is low

* assist legs of 4 x Icp into the filter's zero node, switched at their gates for whole reference cycles
Xaugp augate assistupb vbpu avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                    $ passes vbpu to the up gates while assist_up is high
Xaugn augate assist_up vbpu vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ passes vbpu to the up gates while assist_up is high
Xaugoff augate assist_up avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                  $ parks the up gates at avdd
Xaupsw aups assistupb avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ assist up switch, in series so the off legs leak less
Xaup0 zero augate aups avdd sg13_lv_pmos w=12u l=0.35u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u                      $ one up output unit
Xaup1 zero augate aups avdd sg13_lv_pmos w=12u l=0.35u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u                      $ one up output unit
Xaup2 zero augate aups avdd sg13_lv_pmos w=12u l=0.35u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u                      $ one up output unit
Xaup3 zero augate aups avdd sg13_lv_pmos w=12u l=0.35u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u                      $ one up output unit
Xadgn adgate assist_dn vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                      $ passes vbn to the dn gates while assist_dn is high
Xadgp adgate assistdnb vbn avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ passes vbn to the dn gates while assist_dn is high
Xadgoff adgate assistdnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                    $ parks the dn gates at vss
Xadnsw adns assist_dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                       $ assist dn switch, in series so the off legs leak less
Xadnb0 adnm0 adgate adns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ one dn output unit, lower device
Xadnt0 zero adgate adnm0 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                        $ one dn output unit, upper device
Xadnb1 adnm1 adgate adns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ one dn output unit, lower device
Xadnt1 zero adgate adnm1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                        $ one dn output unit, upper device
Xadnb2 adnm2 adgate adns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ one dn output unit, lower device
Xadnt2 zero adgate adnm2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                        $ one dn output unit, upper device
Xadnb3 adnm3 adgate adns vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                           $ one dn output unit, lower device
Xadnt3 zero adgate adnm3 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u                        $ one dn output unit, upper device
.ends tapro_cp
