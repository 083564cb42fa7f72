* Umaveld opamp, folded-cascode first stage and Miller-compensated second stage
.subckt opamp SP SN OUTP OUTN O1P O1N VCMFB1 VCMFB2 VBN P1 P1B VDD VSS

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
XM0 TC VBN VSS VSS sg13_lv_nmos w=90u l=1u ng=36 ad=15.3p as=16.15p pd=102.2u ps=107.9u $ 36 fingers, 180 uA for gm1 near 1 mS
XM0C TAIL VTC TC VSS sg13_lv_nmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u $ cascode, summing-node CM moves the tail less

* folding sources and cascodes
XM3 FP VCMFB1 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=6 ad=10.2p as=13.6p pd=62.04u ps=82.72u $ 155 uA, 3 times the cmfb1 replica
XM4 FN VCMFB1 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=6 ad=10.2p as=13.6p pd=62.04u ps=82.72u
XM5 O1P VPC FP VDD sg13_lv_pmos w=48u l=0.3u ng=6 ad=8.16p as=10.88p pd=50.04u ps=66.72u $ short, keeps the folding pole high
XM6 O1N VPC FN VDD sg13_lv_pmos w=48u l=0.3u ng=6 ad=8.16p as=10.88p pd=50.04u ps=66.72u

* folded-branch sinks and cascodes
* One finger more than the nominal balance with the tail, because the tail runs below the bias diode's VDS.
XM15 O1P VNC BP VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XM16 O1N VNC BN VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XM9 BP VBN VSS VSS sg13_lv_nmos w=32.5u l=1u ng=13 ad=5.95p as=5.95p pd=39.76u ps=39.76u $ 13 fingers, 65 uA
XM10 BN VBN VSS VSS sg13_lv_nmos w=32.5u l=1u ng=13 ad=5.95p as=5.95p pd=39.76u ps=39.76u

* cascode biases, small diodes that leave about 0.25 V across each current source
XM7 VPC VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ 20 uA for the three diodes below
XM8 VPC VPC VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM17 VNC VPC VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM18 VNC VNC VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ long, puts VNC one VGS plus 0.25 V up
XM19 VTC VPC VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM20 VTC VTC VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* second stage
XM11 OUTP O1P VDD VDD sg13_lv_pmos w=58u l=0.2u ng=20 ad=9.86p as=10.85p pd=64.8u ps=71.28u $ short for a small C1, VREF1 near 0.65 V
XM13 OUTN O1N VDD VDD sg13_lv_pmos w=58u l=0.2u ng=20 ad=9.86p as=10.85p pd=64.8u ps=71.28u
XM12 OUTP VCMFB2 VSS VSS sg13_lv_nmos w=20u l=0.5u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ 4 times the cmfb2 replica
XM14 OUTN VCMFB2 VSS VSS sg13_lv_nmos w=20u l=0.5u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u

* Miller compensation
XCc1 OUTP Z1 cap_cmim w=22u l=22u $ 0.73 pF, crossover near 100 MHz at tt
XCc2 OUTN Z2 cap_cmim w=22u l=22u
XRz1 Z1 O1P VSS rsil w=1u l=60u b=0 $ 60 squares, about 1.5 over gm11
XRz2 Z2 O1N VSS rsil w=1u l=60u b=0

* stage-1 reset in phase 1
XMR1 O1P P1 O1N VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 7.3 kohm at 0.6 V with the PMOS, ss_cold
XMR2 O1P P1B O1N VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ equal halves
XMR3 O1P P1B O1P VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half-size dummies on both stage-1 outputs
XMR4 O1P P1 O1P VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR5 O1N P1B O1N VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR6 O1N P1 O1N VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends opamp
