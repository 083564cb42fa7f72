* Umaveld opamp, folded-cascode first stage and Miller-compensated second stage
.subckt opamp SP SN OUTP OUTN O1P O1N VCMFB1 VCMFB2 DRVP DRVN VBN P1 P1B VDD VSS

* Every NMOS current source is a whole number of 2.5/1 um fingers, 5 uA each at VBN.
* Diffusions are 0.34 um long, sources on the outside of each finger group.

* input pair, four units a side
XM1a FN SP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 20 um^2 a side, 1.2 mV sigma
XM1b FN SP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ units for common-centroid ABBA
XM1c FN SP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1d FN SP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2a FP SN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2b FP SN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2c FP SN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2d FP SN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* tail
XM0 TC VBN VSS VSS sg13_lv_nmos w=85u l=1u ng=34 ad=14.45p as=15.3p pd=96.56u ps=102.2u $ 34 fingers, 170 uA, gm1 near 1 mS
XM0C TAIL VTC TC VSS sg13_lv_nmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u $ cascode, summing-node CM moves the tail less

* folding sources and cascodes
XM3 FP VCMFB1 VDD VDD sg13_lv_pmos w=56u l=0.35u ng=8 ad=9.52p as=11.9p pd=58.72u ps=73.4u $ 200 uA, 1.18 times the whole tail; short for a small VCMFB1 gate
XM4 FN VCMFB1 VDD VDD sg13_lv_pmos w=56u l=0.35u ng=8 ad=9.52p as=11.9p pd=58.72u ps=73.4u
XM5 O1P VPC FP VDD sg13_lv_pmos w=120u l=0.3u ng=15 ad=21.76p as=21.76p pd=133.4u ps=133.4u $ short for the folding pole, wide for a low VDSAT at ff_hot
XM6 O1N VPC FN VDD sg13_lv_pmos w=120u l=0.3u ng=15 ad=21.76p as=21.76p pd=133.4u ps=133.4u

* folded-branch sinks and cascodes
XM15 O1P VNC BP VSS sg13_lv_nmos w=40u l=1u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u $ long for stage-1 gain
XM16 O1N VNC BN VSS sg13_lv_nmos w=40u l=1u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u
XM9 BP VBN VSS VSS sg13_lv_nmos w=57.5u l=1u ng=23 ad=10.2p as=10.2p pd=68.16u ps=68.16u $ 23 fingers, 115 uA, balances M3 against half the tail
XM10 BN VBN VSS VSS sg13_lv_nmos w=57.5u l=1u ng=23 ad=10.2p as=10.2p pd=68.16u ps=68.16u

* cascode biases
* Each diode is sized so that the current sources under it keep 50 mV over VDSAT at ss_cold.
XM7 VPC VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ one finger, 5 uA for the three diodes below
XM8 VPC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ narrow, VPC about 0.25 V below VDD less VSG of M5
XM17 VNC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM18 VNC VNC VSS VSS sg13_lv_nmos w=1.2u l=8u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ long, puts VNC one VGS plus 0.25 V up
XM19 VTC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM20 VTC VTC VSS VSS sg13_lv_nmos w=1.2u l=4.5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 50 mV on M0 at ss_cold; longer starves M0C at ss_hot

* second stage, class AB
* Each sink is eight 8.75/0.35 um fingers, nearly eight times the cmfb2 replica. Five of them (M12d)
* take their gate from their own side's stage-1 output through Cls, so that their square law cancels
* M11's when the outputs slew. Cls is refreshed to VCMFB2 in every phase 1 and floats in phase 2.
XM11 OUTP O1P VDD VDD sg13_lv_pmos w=58u l=0.2u ng=20 ad=9.86p as=10.85p pd=64.8u ps=71.28u $ short for a small C1, VREF1 near 0.65 V
XM13 OUTN O1N VDD VDD sg13_lv_pmos w=58u l=0.2u ng=20 ad=9.86p as=10.85p pd=64.8u ps=71.28u
XM12f OUTP VCMFB2 VSS VSS sg13_lv_nmos w=26.25u l=0.35u ng=3 ad=5.95p as=5.95p pd=36.36u ps=36.36u $ 3 of 8 fingers stay on the stage-2 loop
XM14f OUTN VCMFB2 VSS VSS sg13_lv_nmos w=26.25u l=0.35u ng=3 ad=5.95p as=5.95p pd=36.36u ps=36.36u
XM12d OUTP DRVP VSS VSS sg13_lv_nmos w=43.75u l=0.35u ng=5 ad=8.925p as=8.925p pd=54.54u ps=54.54u $ 5 of 8, W/L near five times the old sink's, so that its square law cancels M11's at a = 0.7
XM14d OUTN DRVN VSS VSS sg13_lv_nmos w=43.75u l=0.35u ng=5 ad=8.925p as=8.925p pd=54.54u ps=54.54u

* At L = 0.35 um the drain voltage counts. With fingers as wide as the replica's, M12 at 0.6 V carried
* 9.5 times the replica diode at its own VGS and pulled the static common mode 5 mV low, so its
* fingers are 8.75 um against the replica's 10 um.

* level shift and its refresh in phase 1
XClsp O1P DRVP cap_cmim w=16u l=16u $ 0.38 pF, four times the gate of M12d; with its overlap to the output, a = 0.7 in the settling bench
XClsn O1N DRVN cap_cmim w=16u l=16u
XMGp DRVP P1 VCMFB2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS alone, since VCMFB2 sits below the PMOS threshold; 2.2 kohm at 0.42 V at ss_cold
XMGn DRVN P1 VCMFB2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGpd DRVP P1B DRVP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half-size dummies on the floating side
XMGnd DRVN P1B DRVN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Miller compensation
XCc1 OUTP Z1 cap_cmim w=21.4u l=21.4u $ 0.70 pF; the class-AB gm moved the second pole up, and 0.88 pF overdamped ss_hot to 19 ns
XCc2 OUTN Z2 cap_cmim w=21.4u l=21.4u
XRz1 Z1 O1P VSS rsil w=0.96u l=120u b=0 $ 125 squares, about 2.9 over gm11, puts the zero near 320 MHz; more overdamps ss_hot
XRz2 Z2 O1N VSS rsil w=0.96u l=120u b=0

* stage-1 reset in phase 1
XMR1 O1P P1 O1N VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 7.3 kohm at 0.6 V with the PMOS, ss_cold
XMR2 O1P P1B O1N VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ equal halves
XMR3 O1P P1B O1P VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half-size dummies on both stage-1 outputs
XMR4 O1P P1 O1P VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR5 O1N P1B O1N VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR6 O1N P1 O1N VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends opamp
