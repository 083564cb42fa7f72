* Umaveld ota, the opamp with both common-mode loops
* Each loop closes outside the cell (VCMFB1 to VCMFB1G, VCMFB2 to VCMFB2G), so that the
* loop-gain bench can break it in the drawn and extracted ota as well.
.subckt ota SP SN OUTP OUTN VOCM VREF1 VBN P1 P1B VCMFB1 VCMFB1G VCMFB2 VCMFB2G DRVP DRVN VDD VSS
Xamp SP SN OUTP OUTN O1P O1N VCMFB1G VCMFB2G DRVP DRVN VBN P1 P1B VDD VSS opamp
Xcm1 O1P O1N VREF1 VCMFB1 VBN VDD VSS cmfb1
Xcm2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS cmfb2
.ends ota
