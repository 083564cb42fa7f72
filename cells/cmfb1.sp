* Umaveld stage-1 common-mode feedback, split NMOS pairs into a replica of the folding sources
.subckt cmfb1 O1P O1N VREF1 VCMFB1 VBN VDD VSS

* split pairs, O1P and O1N each against VREF1
XMA1 NX O1P SA VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ wide and long, SA keeps its tail in saturation at ss_cold
XMA2 VCMFB1 VREF1 SA VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMB1 NX O1N SB VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMB2 VCMFB1 VREF1 SB VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u

* tails
XMTA SA VBN VSS VSS sg13_lv_nmos w=7.5u l=1u ng=3 ad=1.7p as=1.7p pd=11.36u ps=11.36u $ 3 fingers, 15 uA
XMTB SB VBN VSS VSS sg13_lv_nmos w=7.5u l=1u ng=3 ad=1.7p as=1.7p pd=11.36u ps=11.36u

* The O1-side currents are mirrored into VCMFB1 and cancel the VREF1-side ones at balance,
* so the replica carries exactly the fixed current below whatever the tails' drain voltage.
XMX NXD NX VDD VDD sg13_lv_pmos w=5.25u l=0.35u ng=1 ad=1.785p as=1.785p pd=11.18u ps=11.18u
XMXC NX VPC NXD VDD sg13_lv_pmos w=12u l=0.3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMY NYD NX VDD VDD sg13_lv_pmos w=5.25u l=0.35u ng=1 ad=1.785p as=1.785p pd=11.18u ps=11.18u
XMYC VCMFB1 VPC NYD VDD sg13_lv_pmos w=12u l=0.3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* fixed replica current, its drain cascoded to the drain voltage of the opamp's sinks
XMTF SF VBN VSS VSS sg13_lv_nmos w=37.5u l=1u ng=15 ad=6.8p as=6.8p pd=45.44u ps=45.44u $ 15 fingers, 75 uA
XMFC VCMFB1 VNC SF VSS sg13_lv_nmos w=24u l=1u ng=6 ad=4.08p as=5.44p pd=26.04u ps=34.72u $ current density of the sink cascodes M15/M16

* replica of the folding sources and their cascodes
XMD ND VCMFB1 VDD VDD sg13_lv_pmos w=21u l=0.35u ng=3 ad=4.76p as=4.76p pd=29.36u ps=29.36u $ 3 of M3's 8 fingers, 75 uA at its current density
XMDC VCMFB1 VPC ND VDD sg13_lv_pmos w=72u l=0.3u ng=9 ad=13.6p as=13.6p pd=83.4u ps=83.4u $ density of M5, holds ND at the drain voltage of M3

* cascode biases, local copies of the opamp's
XMPN VPC VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ one finger, 5 uA
XMPP VPC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as M8, the same VSG at the same 5 uA
XMPQ VNC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMNQ VNC VNC VSS VSS sg13_lv_nmos w=1.2u l=8u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as M18, the same VGS at the same 5 uA
.ends cmfb1
