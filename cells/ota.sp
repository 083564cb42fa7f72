* Umaveld ota: the opamp with both common-mode loops
.subckt ota SP SN OUTP OUTN VOCM VREF1 VBN P1 P1B VDD VSS
Xamp SP SN OUTP OUTN O1P O1N VCMFB1 VCMFB2 VBN P1 P1B VDD VSS opamp
Xcm1 O1P O1N VREF1 VCMFB1 VBN VDD VSS cmfb1
Xcm2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS cmfb2
.ends ota
