* Umaveld stage-2 common-mode feedback (written out by tools/ota_cells.py)
.subckt cmfb2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS

* detector, 260 kohm a side (50 times the output resistance), bypassed by MIM
XRdp OUTP CMD VSS rhigh w=0.5u l=88u b=0
XRdn OUTN CMD VSS rhigh w=0.5u l=88u b=0
XCdp OUTP CMD cap_cmim w=8u l=8u
XCdn OUTN CMD cap_cmim w=8u l=8u

* lightly degenerated pair, detector to VCMFB2 gain about 0.8
XMC1 DA CMD SC1 VSS sg13_lv_nmos w=24u l=0.5u ng=8 ad=4.08p as=5.1p pd=26.72u ps=33.4u
XMC2 DB VOCM SC2 VSS sg13_lv_nmos w=24u l=0.5u ng=8 ad=4.08p as=5.1p pd=26.72u ps=33.4u
XRdeg SC1 SC2 VSS rhigh w=1u l=1u b=0
XMT1 SC1 VBN VSS VSS sg13_lv_nmos w=12.5u l=1u ng=5 ad=2.55p as=2.55p pd=17.04u ps=17.04u
XMT2 SC2 VBN VSS VSS sg13_lv_nmos w=12.5u l=1u ng=5 ad=2.55p as=2.55p pd=17.04u ps=17.04u

* diode loads, detector side mirrored into the replica
XMLA DA DA VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMLB DB DB VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMM VCMFB2 DA VDD VDD sg13_lv_pmos w=21u l=0.5u ng=7 ad=4.08p as=4.08p pd=26.72u ps=26.72u

* replica of M12/M14
XMD VCMFB2 VCMFB2 VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
.ends cmfb2
