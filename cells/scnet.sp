* Umaveld scnet: flip-around gain-of-2 network with bottom-plate sampling
.subckt scnet INP INN SP SN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD VSS

* Sampling and feedback capacitors, 0.5 pF each (18.2 um square at 1.5 fF/um^2)
XCsp SP BSP cap_cmim w=18.2u l=18.2u
XCfp SP BFP cap_cmim w=18.2u l=18.2u
XCsn SN BSN cap_cmim w=18.2u l=18.2u
XCfn SN BFN cap_cmim w=18.2u l=18.2u

* Every switch is L = 0.3 um, near the lowest Ron times gate capacitance at 0.55 to
* 0.62 V in the switch sweep at ss_cold, with the least width of those lengths.

* Every switch cancels its own charge. Each half has a half-size dummy on the complementary
* line beside it (drain and source on the node, on the node's side of a driven node), so the
* net charge of each half cancels at any supply and level. The halves' charges also cancel
* each other while the aligned phase edges pass, to the extent that their widths allow. The
* NMOS sheds its channel early in the edge and the PMOS has less channel charge at these
* levels, so the gates on the outputs are PMOS-heavy within their budgets.

* Summing nodes to VICM in P1, 1 kohm at 0.8 V, where only the PMOS conducts at ss_cold
XMvpn SP P1 VICM VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMvpp SP P1B VICM VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ 961 ohm at 0.8 V
XMvpdn SP P1B SP VSS sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ dummies, VICM is driven
XMvpdp SP P1 SP VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMvnn SN P1 VICM VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMvnp SN P1B VICM VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMvndn SN P1B SN VSS sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMvndp SN P1 SN VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Output reset in P1, 500 ohm
* Two mirrored halves keep the junction capacitance of the two outputs equal.
XMrn1 OUTP P1 OUTN VSS sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ with the PMOS, 478 ohm at 0.62 V
XMrn2 OUTN P1 OUTP VSS sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMrp1 OUTP P1B OUTN VDD sg13_lv_pmos w=16u l=0.3u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ twice the NMOS, for the ff_cold kick
XMrp2 OUTN P1B OUTP VDD sg13_lv_pmos w=16u l=0.3u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMrdnp OUTP P1B OUTP VSS sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ half-size dummies on each output
XMrdpp OUTP P1 OUTP VDD sg13_lv_pmos w=16u l=0.3u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMrdnn OUTN P1B OUTN VSS sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMrdpn OUTN P1 OUTN VDD sg13_lv_pmos w=16u l=0.3u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* Bottom plates to the inputs in P1D, 1 kohm
* The charge left on a floating bottom plate reaches the outputs when P2 closes, and the
* summing nodes through the capacitors. The inputs are driven, so the dummies sit on the
* bottom-plate side only.
XMispn INP P1D BSP VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ 824 ohm at 0.62 V
XMispp INP P1DB BSP VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMispdn BSP P1DB BSP VSS sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ dummies
XMispdp BSP P1D BSP VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMifpn INP P1D BFP VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifpp INP P1DB BFP VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifpdn BFP P1DB BFP VSS sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMifpdp BFP P1D BFP VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMisnn INN P1D BSN VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMisnp INN P1DB BSN VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMisndn BSN P1DB BSN VSS sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMisndp BSN P1D BSN VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMifnn INN P1D BFN VSS sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifnp INN P1DB BFN VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMifndn BFN P1DB BFN VSS sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMifndp BFN P1D BFN VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Feedback capacitors to the outputs in P2, 300 ohm from 0.55 to 0.62 V
XMfpn OUTP P2 BFP VSS sg13_lv_nmos w=30u l=0.3u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u $ 279 ohm at 0.62 V
XMfpp OUTP P2B BFP VDD sg13_lv_pmos w=44u l=0.3u ng=4 ad=8.36p as=11.66p pd=45.52u ps=68.12u $ PMOS-heavy as the output reset
XMfpdno OUTP P2B OUTP VSS sg13_lv_nmos w=15u l=0.3u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u $ dummies on both sides
XMfpdpo OUTP P2 OUTP VDD sg13_lv_pmos w=22u l=0.3u ng=2 ad=4.18p as=7.48p pd=22.76u ps=45.36u
XMfpdnb BFP P2B BFP VSS sg13_lv_nmos w=15u l=0.3u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u
XMfpdpb BFP P2 BFP VDD sg13_lv_pmos w=22u l=0.3u ng=2 ad=4.18p as=7.48p pd=22.76u ps=45.36u
XMfnn OUTN P2 BFN VSS sg13_lv_nmos w=30u l=0.3u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u
XMfnp OUTN P2B BFN VDD sg13_lv_pmos w=44u l=0.3u ng=4 ad=8.36p as=11.66p pd=45.52u ps=68.12u
XMfndno OUTN P2B OUTN VSS sg13_lv_nmos w=15u l=0.3u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u
XMfndpo OUTN P2 OUTN VDD sg13_lv_pmos w=22u l=0.3u ng=2 ad=4.18p as=7.48p pd=22.76u ps=45.36u
XMfndnb BFN P2B BFN VSS sg13_lv_nmos w=15u l=0.3u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u
XMfndpb BFN P2 BFN VDD sg13_lv_pmos w=22u l=0.3u ng=2 ad=4.18p as=7.48p pd=22.76u ps=45.36u

* Sampling capacitor bottom plates shorted in P2, 300 ohm
XMsn BSP P2 BSN VSS sg13_lv_nmos w=32u l=0.3u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ 286 ohm at 0.62 V
XMsp BSP P2B BSN VDD sg13_lv_pmos w=32u l=0.3u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMsdnp BSP P2B BSP VSS sg13_lv_nmos w=16u l=0.3u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ dummies on both plates
XMsdpp BSP P2 BSP VDD sg13_lv_pmos w=16u l=0.3u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMsdnn BSN P2B BSN VSS sg13_lv_nmos w=16u l=0.3u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMsdpn BSN P2 BSN VDD sg13_lv_pmos w=16u l=0.3u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* Output capacitors, 0.45 pF a side
* The ADC's transmission gate closes its low side first and dips the output common mode for about
* 100 ps, faster than any loop acts, so only the outputs' own capacitance holds it.
XCop OUTP VSS cap_cmim w=17.3u l=17.3u
XCon OUTN VSS cap_cmim w=17.3u l=17.3u

* estimated wire load
CwSP SP VSS 20f
CwSN SN VSS 20f
CwOUTP OUTP VSS 30f
CwOUTN OUTN VSS 30f
.ends scnet
