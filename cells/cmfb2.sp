* Umaveld stage-2 common-mode feedback, resistive detector into a degenerated OTA and a replica of M12
.subckt cmfb2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS

* detector
XRdp OUTP CMD VSS rhigh w=0.5u l=88u b=0 $ 260 kohm, 50 times the output resistance
XRdn OUTN CMD VSS rhigh w=0.5u l=88u b=0
XCdp OUTP CMD cap_cmim w=8u l=8u $ 0.1 pF, bypasses the detector above the loop crossover
XCdn OUTN CMD cap_cmim w=8u l=8u

* lightly degenerated pair
XMC1 DA CMD SC1 VSS sg13_lv_nmos w=24u l=0.5u ng=8 ad=4.08p as=5.1p pd=26.72u ps=33.4u $ detector to VCMFB2 gain about 0.8
XMC2 DB VOCM SC2 VSS sg13_lv_nmos w=24u l=0.5u ng=8 ad=4.08p as=5.1p pd=26.72u ps=33.4u
XRdeg SC1 SC2 VSS rhigh w=1u l=1u b=0
XMT1 SC1 VBN VSS VSS sg13_lv_nmos w=12.5u l=1u ng=5 ad=2.55p as=2.55p pd=17.04u ps=17.04u $ 5 fingers, 25 uA
XMT2 SC2 VBN VSS VSS sg13_lv_nmos w=12.5u l=1u ng=5 ad=2.55p as=2.55p pd=17.04u ps=17.04u

* diode loads, detector side mirrored into the replica
XMLA DA DA VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMLB DB DB VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMM VCMFB2 DA VDD VDD sg13_lv_pmos w=21u l=0.5u ng=7 ad=4.08p as=4.08p pd=26.72u ps=26.72u $ 3.5 times MLA, 88 uA into the replica

* replica of M12/M14
XMD VCMFB2 VCMFB2 VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ a quarter of M12, same fingers
.ends cmfb2
