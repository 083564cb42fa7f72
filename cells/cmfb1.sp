* Umaveld stage-1 common-mode feedback, split NMOS pairs into a replica of the folding sources
.subckt cmfb1 O1P O1N VREF1 VCMFB1 VBN VDD VSS

* split pairs, O1P and O1N each against VREF1
XMA1 NX O1P SA VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ wide and long, SA keeps its tail in saturation at ss_cold
XMA2 VCMFB1 VREF1 SA VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMB1 NX O1N SB VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMB2 VCMFB1 VREF1 SB VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u

* tails
XMTA SA VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ 2 fingers, 10 uA
XMTB SB VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u

* The O1-side currents are mirrored into VCMFB1 and cancel the VREF1-side ones at balance,
* so the replica carries exactly the fixed current below whatever the tails' drain voltage.
XMX NXD NX VDD VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMXC NX VPC NXD VDD sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMY NYD NX VDD VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMYC VCMFB1 VPC NYD VDD sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* fixed replica current, its drain cascoded to the drain voltage of the opamp's sinks
XMTF SF VBN VSS VSS sg13_lv_nmos w=25u l=1u ng=10 ad=4.25p as=5.1p pd=28.4u ps=34.08u $ 10 fingers, 50 uA
XMFC VCMFB1 VNC SF VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ current density of the sink cascodes M15/M16

* replica of the folding sources and their cascodes
XMD ND VCMFB1 VDD VDD sg13_lv_pmos w=14u l=0.35u ng=2 ad=2.38p as=4.76p pd=14.68u ps=29.36u $ a quarter of M3, same fingers
XMDC VCMFB1 VPC ND VDD sg13_lv_pmos w=48u l=0.3u ng=6 ad=8.16p as=10.88p pd=50.04u ps=66.72u $ density of M5, holds ND at the drain voltage of M3

* cascode biases, a quarter of the opamp's current
XMPN VPC VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ one finger, 5 uA
XMPP VPC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ four times as long as M8, same VSG
XMPQ VNC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMNQ VNC VNC VSS VSS sg13_lv_nmos w=1.2u l=8u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ four times as long as M18, same VGS
.ends cmfb1
