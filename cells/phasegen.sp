* Umaveld phasegen: interlocked phases from sg13g2 standard cells
.subckt phasegen CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD VSS

* Phase 1 request, CK1 or not EN
Xp1req P1REQN CK1 EN VDD VSS sg13g2_nor2b_1

* P1 waits for the driven P2 line to fall
Xp1gate P1X P1REQN P2 VDD VSS sg13g2_nor2_2
Xp1inv P1Y P1X VDD VSS sg13g2_inv_4
Xp1drv P1 P1Y VDD VSS sg13g2_inv_16
Xp1binv P1Z P1Y VDD VSS sg13g2_inv_4
Xp1bdrv P1B P1Z VDD VSS sg13g2_inv_16

* P1D, the driven P1 line through a buffer and a delay cell
* The buffer centres the delay in its window, 0.24 ns at ff_cold to 0.45 ns at ss_hot.
Xp1dbuf P1DW P1 VDD VSS sg13g2_buf_1
Xp1ddly P1DX P1DW VDD VSS sg13g2_dlygate4sd1_1
Xp1dinv P1DY P1DX VDD VSS sg13g2_inv_4
Xp1ddrv P1D P1DY VDD VSS sg13g2_inv_16
Xp1dbinv P1DZ P1DY VDD VSS sg13g2_inv_4
Xp1dbdrv P1DB P1DZ VDD VSS sg13g2_inv_16

* Phase 2, CK2 and EN, once the driven P1D line has fallen
Xp2req P2REQN CK2 EN VDD VSS sg13g2_nand2_2
Xp2gate P2X P2REQN P1D VDD VSS sg13g2_nor2_2
Xp2inv P2Y P2X VDD VSS sg13g2_inv_4
Xp2drv P2 P2Y VDD VSS sg13g2_inv_16
Xp2binv P2Z P2Y VDD VSS sg13g2_inv_4
Xp2bdrv P2B P2Z VDD VSS sg13g2_inv_16

* estimated wire load
CwP1 P1 VSS 20f
CwP1B P1B VSS 20f
CwP1D P1D VSS 20f
CwP1DB P1DB VSS 20f
CwP2 P2 VSS 30f
CwP2B P2B VSS 30f
.ends phasegen
