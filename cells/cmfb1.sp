* Umaveld stage-1 common-mode feedback, split NMOS pairs into a replica of the folding sources
.subckt cmfb1 O1P O1N VREF1 VCMFB1 VBN VDD VSS

* split pairs, O1P and O1N each against VREF1
XMA1 NX O1P SA VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ long, VGS stays under 0.38 V at ss_cold
XMA2 VCMFB1 VREF1 SA VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMB1 NX O1N SB VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMB2 VCMFB1 VREF1 SB VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u

* tails
XMTA SA VBN VSS VSS sg13_lv_nmos w=25u l=1u ng=10 ad=4.25p as=5.1p pd=28.4u ps=34.08u $ 10 fingers, 50 uA
XMTB SB VBN VSS VSS sg13_lv_nmos w=25u l=1u ng=10 ad=4.25p as=5.1p pd=28.4u ps=34.08u

* replica of the folding sources and their cascodes
XMD ND VCMFB1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u $ a third of M3, same fingers
XMDC VCMFB1 VPC ND VDD sg13_lv_pmos w=40u l=0.3u ng=5 ad=8.16p as=8.16p pd=50.04u ps=50.04u $ wide, holds ND at the drain voltage of M3
* The same load on the other drains, so that both halves of each pair see equal drain voltages
XMX NXD NX VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
XMXC NX VPC NXD VDD sg13_lv_pmos w=40u l=0.3u ng=5 ad=8.16p as=8.16p pd=50.04u ps=50.04u

* cascode bias, a quarter of the opamp's
XMPN VPC VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ one finger, 5 uA
XMPP VPC VPC VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ four times as long, same VSG at a quarter current
.ends cmfb1
