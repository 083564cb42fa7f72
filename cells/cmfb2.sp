* Umaveld stage-2 common-mode feedback, resistive detector into a low-gain OTA and a replica of M12
.subckt cmfb2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS

* detector
XRdp OUTP CMD VSS rhigh w=0.5u l=88u b=0 $ 260 kohm, 50 times the output resistance
XRdn OUTN CMD VSS rhigh w=0.5u l=88u b=0
XCdp OUTP CMD cap_cmim w=8u l=8u $ 0.1 pF, bypasses the detector above the loop crossover
XCdn OUTN CMD cap_cmim w=8u l=8u

* The detector, this capacitor and the pair's gate make a lag. The loop keeps 33 dB at DC
* for the static common mode but crosses near 60 MHz at tt, so that the stage-1 loop keeps its margin.
XClag CMD VOCM cap_cmim w=12u l=12u $ 0.22 pF

* pair
XMC1 DA CMD SC VSS sg13_lv_nmos w=96u l=1u ng=32 ad=16.32p as=17.34p pd=106.9u ps=113.6u $ 96 um^2 a side, 0.6 mV sigma
XMC2 DB VOCM SC VSS sg13_lv_nmos w=96u l=1u ng=32 ad=16.32p as=17.34p pd=106.9u ps=113.6u
XMT SC VBN VSS VSS sg13_lv_nmos w=35u l=1u ng=14 ad=5.95p as=6.8p pd=39.76u ps=45.44u $ 14 fingers, 70 uA

* diode loads, each with a cross-coupled half-size device
* The cross-coupled pair cancels half of each load's conductance to the difference, so the
* mirror below sees three times the current change of a plain diode load at the same current.
XMLA DA DA VDD VDD sg13_lv_pmos w=8.4u l=0.35u ng=4 ad=1.428p as=2.142p pd=9.76u ps=14.64u $ short for the DA pole
XMLB DB DB VDD VDD sg13_lv_pmos w=8.4u l=0.35u ng=4 ad=1.428p as=2.142p pd=9.76u ps=14.64u
XMXA DA DB VDD VDD sg13_lv_pmos w=4.2u l=0.35u ng=2 ad=0.714p as=1.428p pd=4.88u ps=9.76u $ half of MLA, never enough to latch
XMXB DB DA VDD VDD sg13_lv_pmos w=4.2u l=0.35u ng=2 ad=0.714p as=1.428p pd=4.88u ps=9.76u
XMM VCMFB2 DA VDD VDD sg13_lv_pmos w=14.7u l=0.35u ng=7 ad=2.856p as=2.856p pd=19.52u ps=19.52u $ 7 of MLA's 4 fingers, 41 uA into the replica

* replica of M12/M14
XMD VCMFB2 VCMFB2 VSS VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ one finger at 41 uA; M12f and M12d at the output carry about eight times it in their 8.75 um fingers
.ends cmfb2
