* Umaveld bias, the input mirror and the replica of M11
.subckt bias IBIAS VBN VREF1 VDD VSS

* input diode
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ 4 fingers at 5 uA, the 20 uA input
XRbn IBIAS VBN VSS rsil w=1u l=20u b=0 $ 20 squares, filters the VBN line with the gates it feeds

* replica of M11 at a fifth of its width and current
XMN1 NR VBN VSS VSS sg13_lv_nmos w=35u l=1u ng=14 ad=6.8p as=6.8p pd=45.44u ps=45.44u $ 14 fingers, 70 uA, I2 over 5; 2.5 mV of static common mode above 13
* Diode-connected cascode. It drops the leg's drain one VGS below VREF1, near the cmfb2 tail
* that sets M12, so that I2 and M12 drift together over corners. It is wide, so that MN1 keeps
* 50 mV over VDSAT at ss_cold.
XMN1C VREF1 VREF1 NR VSS sg13_lv_nmos w=150u l=1u ng=30 ad=25.5p as=27.2p pd=160.2u ps=170.9u
XMP1 VREF1 VREF1 VDD VDD sg13_lv_pmos w=11.6u l=0.2u ng=4 ad=1.972p as=2.958p pd=12.96u ps=19.44u $ 4 of the 20 fingers of M11, 2.3 um^2 for the replica's share of the common-mode sigma
.ends bias
