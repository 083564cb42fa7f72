* Umaveld, switched-capacitor gain-of-2 stage
.subckt umaveld INP INN OUTP OUTN VOCM VICM IBIAS CK1 CK2 EN VDD VSS
Xota SP SN OUTP OUTN VOCM VREF1 VBN P1 P1B VCMFB1 VCMFB1 VCMFB2 VCMFB2 DRVP DRVN VDD VSS ota
Xbias IBIAS VBN VREF1 VDD VSS bias
Xsc INP INN SP SN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD VSS scnet
Xphase CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD VSS phasegen

* estimated wire load of the phase lines to the switches
CwP1 P1 VSS 20f
CwP1B P1B VSS 20f
CwP1D P1D VSS 20f
CwP1DB P1DB VSS 20f
CwP2 P2 VSS 30f
CwP2B P2B VSS 30f

* reference decoupling, 2 pF each
* VREF1 is measured down from VDD, so it is decoupled to VDD and follows supply ripple as M11 does.
XCdvicm VICM VSS cap_cmim w=36.5u l=36.5u
XCdvocm VOCM VSS cap_cmim w=36.5u l=36.5u
XCdref1 VREF1 VDD cap_cmim w=36.5u l=36.5u
.ends umaveld
