* Umaveld phasegen: interlocked phases from sg13g2 standard cells
.subckt phasegen CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD VSS

* Each phase and its complement must switch together, because the switches cancel their charge
* between the NMOS and PMOS halves and their dummies on the complementary line. A plain inverter
* after the phase put the complement 50 to 95 ps late, and the outputs took that skew as a
* common-mode kick of 60 to 100 mV. The complement now comes through one more inverter than the
* phase, with its first stage sized so that both paths take the same time, and a cross-coupled
* inverter pair at the lines pulls them closer. The edges land within 27 ps at ss_hot (P1 against
* P1B) and 14 ps (P2 against P2B).

* Phase 1 request, CK1 or not EN
Xp1req P1REQN CK1 EN VDD VSS sg13g2_nor2b_1

* P1 waits for the driven P2 line to fall
Xp1gate P1X P1REQN P2 VDD VSS sg13g2_nor2_2
Xp1inv P1Y P1X VDD VSS sg13g2_inv_4
Xp1drv P1 P1Y VDD VSS sg13g2_inv_16
Xp1binv P1U P1X VDD VSS sg13g2_inv_8
Xp1bmid P1V P1U VDD VSS sg13g2_inv_4
Xp1bdrv P1B P1V VDD VSS sg13g2_inv_16
Xp1hold P1B P1 VDD VSS sg13g2_inv_4
Xp1bhold P1 P1B VDD VSS sg13g2_inv_4

* P1D, the driven P1 line through a delay cell
* With the aligned drivers the delay is 0.24 ns at ff_cold to 0.45 ns at ss_hot, centred in its window.
Xp1ddly P1DX P1 VDD VSS sg13g2_dlygate4sd1_1
Xp1dinv P1DY P1DX VDD VSS sg13g2_inv_4
Xp1ddrv P1D P1DY VDD VSS sg13g2_inv_16
Xp1dbinv P1DU P1DX VDD VSS sg13g2_inv_4
Xp1dbmid P1DV P1DU VDD VSS sg13g2_inv_4
Xp1dbdrv P1DB P1DV VDD VSS sg13g2_inv_16
Xp1dhold P1DB P1D VDD VSS sg13g2_inv_4
Xp1dbhold P1D P1DB VDD VSS sg13g2_inv_4

* Phase 2, CK2 and EN, once the driven P1D line has fallen
Xp2req P2REQN CK2 EN VDD VSS sg13g2_nand2_2
Xp2gate P2X P2REQN P1D VDD VSS sg13g2_nor2_2
Xp2inv P2Y P2X VDD VSS sg13g2_inv_4
Xp2drv P2 P2Y VDD VSS sg13g2_inv_16
Xp2binv P2U P2X VDD VSS sg13g2_inv_4
Xp2bmid P2V P2U VDD VSS sg13g2_inv_8
Xp2bdrv P2B P2V VDD VSS sg13g2_inv_16
Xp2hold P2B P2 VDD VSS sg13g2_inv_4
Xp2bhold P2 P2B VDD VSS sg13g2_inv_4

* estimated wire load
CwP1 P1 VSS 20f
CwP1B P1B VSS 20f
CwP1D P1D VSS 20f
CwP1DB P1DB VSS 20f
CwP2 P2 VSS 30f
CwP2B P2B VSS 30f
.ends phasegen
