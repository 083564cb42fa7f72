* Umaveld stage-2 common-mode feedback, resistive detector into a degenerated OTA and a replica of M12
.subckt cmfb2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS

* detector
XRdp OUTP CMD VSS rhigh w=0.5u l=88u b=0 $ 260 kohm, 50 times the output resistance
XRdn OUTN CMD VSS rhigh w=0.5u l=88u b=0
XCdp OUTP CMD cap_cmim w=8u l=8u $ 0.1 pF, bypasses the detector above the loop crossover
XCdn OUTN CMD cap_cmim w=8u l=8u



XClag CMD VOCM cap_cmim w=18u l=18u

* pair
XMC1 DA CMD SC VSS sg13_lv_nmos w=96u l=1u ng=32 ad=16.32p as=17.34p pd=106.9u ps=113.6u
XMC2 DB VOCM SC VSS sg13_lv_nmos w=96u l=1u ng=32 ad=16.32p as=17.34p pd=106.9u ps=113.6u
XMT SC VBN VSS VSS sg13_lv_nmos w=35u l=1u ng=14 ad=5.95p as=6.8p pd=39.76u ps=45.44u

* diode loads with a cross-coupled third
XMLA DA DA VDD VDD sg13_lv_pmos w=8.4u l=0.35u ng=4 ad=1.428p as=2.142p pd=9.76u ps=14.64u
XMLB DB DB VDD VDD sg13_lv_pmos w=8.4u l=0.35u ng=4 ad=1.428p as=2.142p pd=9.76u ps=14.64u
XMXA DA DB VDD VDD sg13_lv_pmos w=4.2u l=0.35u ng=2 ad=0.714p as=1.428p pd=4.88u ps=9.76u
XMXB DB DA VDD VDD sg13_lv_pmos w=4.2u l=0.35u ng=2 ad=0.714p as=1.428p pd=4.88u ps=9.76u
XMM VCMFB2 DA VDD VDD sg13_lv_pmos w=14.7u l=0.35u ng=7 ad=2.856p as=2.856p pd=19.52u ps=19.52u

* replica of M12/M14
XMD VCMFB2 VCMFB2 VSS VSS sg13_lv_nmos w=3.5u l=0.7u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ a quarter of M12, same fingers
.ends cmfb2
