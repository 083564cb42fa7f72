* Umaveld scnet: flip-around gain-of-2 network with bottom-plate sampling
.subckt scnet INP INN SP SN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD VSS

* Sampling and feedback capacitors, 0.5 pF each (18.2 um square at 1.5 fF/um^2)
XCsp SP BSP cap_cmim w=18.2u l=18.2u
XCfp SP BFP cap_cmim w=18.2u l=18.2u
XCsn SN BSN cap_cmim w=18.2u l=18.2u
XCfn SN BFN cap_cmim w=18.2u l=18.2u

* Every switch is L = 0.3 um, near the lowest Ron times gate capacitance at 0.55 to
* 0.62 V in the switch sweep at ss_cold, with the least width of those lengths. The
* NMOS carries most of the current there, so the PMOS is sized for the upper end of
* each switch's range.

* Summing nodes to VICM in P1, 1 kohm at 0.8 V, where only the PMOS conducts at ss_cold
XMvpn SP P1 VICM VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMvpp SP P1B VICM VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMvnn SN P1 VICM VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMvnp SN P1B VICM VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* Output reset in P1, 500 ohm
* Two mirrored halves keep the junction capacitance of the two outputs equal.
XMrn1 OUTP P1 OUTN VSS sg13_lv_nmos w=12u l=0.3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMrn2 OUTN P1 OUTP VSS sg13_lv_nmos w=12u l=0.3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMrp1 OUTP P1B OUTN VDD sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMrp2 OUTN P1B OUTP VDD sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Bottom plates to the inputs in P1D, 1 kohm
* Equal NMOS and PMOS widths cancel most of the overlap charge that the opening switch
* leaves on the floating bottom plates, which would otherwise move the summing nodes' common mode.
XMispn INP P1D BSP VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMispp INP P1DB BSP VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifpn INP P1D BFP VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifpp INP P1DB BFP VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMisnn INN P1D BSN VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMisnp INN P1DB BSN VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifnn INN P1D BFN VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifnp INN P1DB BFN VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* Feedback capacitors to the outputs in P2, 300 ohm from 0.35 to 0.85 V
* The PMOS is the wider half, so that the charge the two halves draw as they turn on
* partly cancels on the outputs. With 36 um of NMOS and 24 um of PMOS that charge
* kicked the output common mode up by 20 to 30 mV at the start of phase 2.
XMfpn OUTP P2 BFP VSS sg13_lv_nmos w=30u l=0.3u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u
XMfpp OUTP P2B BFP VDD sg13_lv_pmos w=36u l=0.3u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
XMfnn OUTN P2 BFN VSS sg13_lv_nmos w=30u l=0.3u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u
XMfnp OUTN P2B BFN VDD sg13_lv_pmos w=36u l=0.3u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u

* Sampling capacitor bottom plates shorted in P2, 300 ohm
XMsn BSP P2 BSN VSS sg13_lv_nmos w=36u l=0.3u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
XMsp BSP P2B BSN VDD sg13_lv_pmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* estimated wire load
CwSP SP VSS 20f
CwSN SN VSS 20f
CwOUTP OUTP VSS 30f
CwOUTN OUTN VSS 30f
.ends scnet
