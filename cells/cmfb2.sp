* Umaveld stage-2 common-mode feedback, resistive detector into a degenerated OTA and a replica of M12
.subckt cmfb2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS

* detector
XRdp OUTP CMD VSS rhigh w=0.5u l=88u b=0 $ 260 kohm, 50 times the output resistance
XRdn OUTN CMD VSS rhigh w=0.5u l=88u b=0
XCdp OUTP CMD cap_cmim w=8u l=8u $ 0.1 pF, bypasses the detector above the loop crossover
XCdn OUTN CMD cap_cmim w=8u l=8u



XClag CMD VOCM cap_cmim w=18u l=18u

* pair
XMC1 DA CMD SC VSS sg13_lv_nmos w=96u l=0.5u ng=32 ad=16.32p as=16.83p pd=106.9u ps=110.2u
XMC2 DB VOCM SC VSS sg13_lv_nmos w=96u l=0.5u ng=32 ad=16.32p as=16.83p pd=106.9u ps=110.2u
XMT SC VBN VSS VSS sg13_lv_nmos w=25u l=1u ng=10 ad=4.25p as=5.1p pd=28.4u ps=34.08u

* diode loads with a cross-coupled third
XMLA DA DA VDD VDD sg13_lv_pmos w=6.3u l=0.35u ng=3 ad=1.428p as=1.428p pd=9.76u ps=9.76u
XMLB DB DB VDD VDD sg13_lv_pmos w=6.3u l=0.35u ng=3 ad=1.428p as=1.428p pd=9.76u ps=9.76u
XMXA DA DB VDD VDD sg13_lv_pmos w=2.1u l=0.35u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
XMXB DB DA VDD VDD sg13_lv_pmos w=2.1u l=0.35u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
XMM VCMFB2 DA VDD VDD sg13_lv_pmos w=29.4u l=0.35u ng=14 ad=4.998p as=5.712p pd=34.16u ps=39.04u

* replica of M12/M14
XMD VCMFB2 VCMFB2 VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ a quarter of M12, same fingers
.ends cmfb2
