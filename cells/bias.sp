* Umaveld bias, the input mirror and the replica of M11
.subckt bias IBIAS VBN VREF1 VDD VSS

* input diode
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ 4 fingers at 5 uA, the 20 uA input
XRbn IBIAS VBN VSS rsil w=1u l=20u b=0 $ 20 squares, filters the VBN line with the gates it feeds

* replica of M11 at a tenth of its width and current
XMN1 NR VBN VSS VSS sg13_lv_nmos w=17.5u l=1u ng=7 ad=3.4p as=3.4p pd=22.72u ps=22.72u $ 7 fingers, 35 uA, I2 over 10
* Diode-connected cascode. It drops the leg's drain one VGS below VREF1, where the
* cmfb2 legs that set M12 also sit, so that I2 and M12 drift together over corners.
XMN1C VREF1 VREF1 NR VSS sg13_lv_nmos w=80u l=1u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
XMP1 VREF1 VREF1 VDD VDD sg13_lv_pmos w=5.8u l=0.2u ng=2 ad=0.986p as=1.972p pd=6.48u ps=12.96u $ 2 of the 20 fingers of M11
.ends bias
