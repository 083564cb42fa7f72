Headroom
========

Every NMOS current source on VBN is a whole number of 2.5/1 um fingers at 5 uA each, and every PMOS source sits under a cascode whose gate comes from a small diode. The second-stage sinks are 8.75/0.35 um fingers, three on VCMFB2 (M12f) and five driven from their own side's stage-1 output through the level shift (M12d). The tightest case is ss_cold (ss, 1.14 V, 0 C), where the thresholds are highest, and the rule is that every current source keeps 50 mV or more between VDS and VDSAT there and at ss, 1.26 V.

The check is the headroom testbench (benches/headroom.sp). It holds the ota and the bias cell in phase 2 with the DC hold of the open-loop testbench, ties each driven sink gate to VCMFB2 through a bench resistor in place of the refresh, and takes the operating point at zero output and at plus full scale (OUTP at 0.85 V, OUTN at 0.35 V). It prints VDS - VDSAT in mV of every current source, cascode and pair, with PSP's vdss as VDSAT, and also the least margin, the folding-source and tail currents, the static common modes, the class-AB figures and the power of each block. No row of the specification reads it, so ``signoff run`` notes it as not run. The two runs that the rule needs are one make target, and the other columns are single runs:

.. code-block:: sh

   make headroom
   # signoff sim signoff/umaveld.toml headroom --schematic --corner ss_cold
   # signoff sim signoff/umaveld.toml headroom --schematic --corner ss_cold --at vdd=1.26
   signoff sim signoff/umaveld.toml headroom --schematic --corner ss_hot --at vdd=1.26
   signoff sim signoff/umaveld.toml headroom --schematic --corner tt   # and ss_hot, ff_cold, ff_hot

Results
-------

The figures below come from those seven runs on commit 8186370, on the schematic with estimated wire loads. The columns marked ss, 1.26 V are ``--corner ss_cold --at vdd=1.26`` and ``--corner ss_hot --at vdd=1.26``. Sources are the devices that the rule covers, and the rest are cascodes and pairs. Where a row names two devices, it gives the smaller figure.

==========  ===========================  ========  ==========  ===========  ======  ===  =======  ======
Device      Role                         ss_cold   ss, 1.26 V  ss, 1.26 V   ss_hot  tt   ff_cold  ff_hot
                                                   0 C         100 C
==========  ===========================  ========  ==========  ===========  ======  ===  =======  ======
MN1         source, replica leg          60        160         200          101     194  311      357
M0          source, tail                 52        61          94           83      75   81       117
M9, M10     source, sinks                93        109         155          134     124  131      180
M3, M4      source, folding              55        64          72           63      62   61       68
M7          source, cascode bias         236       344         287          179     315  433      381
M17         source, VNC leg              170       267         127          36      209  322      184
M19         source, VTC leg              257       358         255          157     312  421      321
M11         source, second stage         365       478         433          320     404  468      426
M12f        source, sink on VCMFB2       474       474         433          433     459  466      425
M12d        source, driven sink          474       474         433          433     459  466      425
MTA, MTB    source, cmfb1 tails          58        157         197          98      192  309      355
MTF         source, cmfb1 fixed current  89        105         149          128     119  126      174
MD          source, cmfb1 replica        52        61          68           59      58   58       63
MX, MY      source, cmfb1 mirror         52        54          61           58      50   44       49
MPN         source, cmfb1 VPC leg        236       344         287          179     315  433      381
MPQ         source, cmfb1 VNC leg        170       267         127          36      209  322      184
MT          source, cmfb2 tail           121       126         142          136     166  202      219
MM          source, cmfb2 mirror         561       669         674          565     658  754      761
M0C         cascode, tail                86        80          5            12      92   137      59
M5, M6      cascode, folding             250       246         123          127     169  153      26
M15, M16    cascode, sinks               156       255         145          50      208  322      215
MDC         cascode, cmfb1 replica       242       233         114          123     159  138      18
MXC, MYC    cascode, cmfb1 mirror        228       227         105          107     153  140      17
MFC         cascode, cmfb1 fixed         168       272         159          60      221  340      228
M1, M2      input pair                   394       502         365          258     367  419      285
MA1, MA2    cmfb1 pairs                  241       259         166          147     191  194      100
MC1, MC2    cmfb2 pair                   209       316         253          146     248  328      270
==========  ===========================  ========  ==========  ===========  ======  ===  =======  ======

The rule holds, with little to spare at ss_cold. The least source there is MD at 51.8 mV, with M0 (52.0 mV) and MX (52.1 mV) close behind. At ss, 1.26 V the least source is MX, at 54.5 mV at 0 C and 60.7 mV at 100 C. Outside the rule's corners some sources sit under 50 mV: M17 and MPQ keep 36 mV at ss_hot, and MX keeps 44 mV at ff_cold and 49 mV at ff_hot (50 mV at tt).

The sinks gained headroom with the class-AB stage. They are sized for a lower overdrive than the single M12 had, so M12f and M12d keep 425 to 474 mV at the balanced point, against 326 to 407 mV for the single M12 before. The two figures are the same because the bench holds M12d's gate at VCMFB2, as the refresh does at the end of every phase 1. M11 carries 305 uA at ss_cold, 361 uA at tt and 425 uA at ff_hot.

At full scale the output device nearest its rail on each side keeps, in mV:

=================  ========  ==========  ===========  ======  ===  =======  ======
Device             ss_cold   ss, 1.26 V  ss, 1.26 V   ss_hot  tt   ff_cold  ff_hot
                             0 C         100 C
=================  ========  ==========  ===========  ======  ===  =======  ======
M11 at 0.85 V      103       216         172          58      142  207      165
M14d at 0.35 V     224       224         183          183     209  217      175
=================  ========  ==========  ===========  ======  ===  =======  ======

Each folding source carries 1.20 times the whole tail at every corner (fold_ratio, 1.196 to 1.200), so a fully steered pair leaves the other folding cascode about 30 uA.

Class-AB drive
--------------

The bench prints the square-law balance of the driven sinks at each corner: vdsat_ratio is VDSAT(M12d) / VDSAT(M11), and vdsat_ratio_line is a sqrt(I12d / I2) with a = 0.7, the share of the stage-1 swing that the level shift passes to M12d's gate in the settling bench. In square law the two would be equal when the common-mode currents of M11 and M12d cancel. drive_share is M12d's part of the sink current and drv_offset_mv the driven gate's distance from VCMFB2.

=====================  ===========  ================  ===========  =============
Corner                 vdsat_ratio  vdsat_ratio_line  drive_share  drv_offset_mv
=====================  ===========  ================  ===========  =============
ss_cold                0.729        0.553             0.625        0.025
ss, 1.26 V, 0 C        0.727        0.553             0.625        0.024
ss, 1.26 V, 100 C      0.770        0.553             0.625        0.019
ss_hot                 0.770        0.553             0.625        0.024
tt                     0.737        0.553             0.625        0.041
ff_cold                0.720        0.553             0.625        0.021
ff_hot                 0.770        0.554             0.626        0.252
=====================  ===========  ================  ===========  =============

The drive share is set by the finger count (five of eight), so the line hardly moves. In moderate inversion PSP's VDSAT is not the square-law overdrive, so the ratio sits 0.17 to 0.22 above that line, while the settling bench's slewing bump (cm_bump) shows that the square laws do cancel. It stays within -5.1 to +7.5 mV at every crossing (Crossings), against +15.6 to +19.6 mV at the locked corners before the drive (Umaveld architecture, Budgets).

Power at tt
-----------

The bench also prints the static power of each block at the balanced point, from the devices whose source is on VDD. The bias includes its 20 uA input, and ota_power_mw is the whole supply, which is the sum of the five blocks within rounding. It leaves out the phase generator and the switching, which the function bench's power_mw includes, and the function bench was not run at tt for this page.

===============  ================  ========
Block            Figure            mW
===============  ================  ========
Stage 1          stage1_power_mw   0.492
Stage 2          stage2_power_mw   0.866
cmfb1            cmfb1_power_mw    0.140
cmfb2            cmfb2_power_mw    0.141
Bias             bias_power_mw     0.111
Total            ota_power_mw      1.753
===============  ================  ========

Limits of the bias
------------------

Three cascode margins are small at the hot corners, and they are the price of the sources' 50 mV at ss_cold.

- M0C. The tail node is VICM less the input pair's VGS, and VTC comes from a long diode (M20) whose VGS grows with temperature. A longer M20 would take M0 over 60 mV at ss_cold but put M0C into triode at ss_hot, so M0C keeps only 5 to 12 mV at ss, 100 C.
- M5, M6, MDC and MXC at ff_hot. M3 and M5 share the source-gate voltage of M11, and their two VDSATs take most of it. The cascode bias leaves the sources 55 mV at ss_cold, and it grows to 68 mV at ff_hot, so the cascodes keep 17 to 26 mV there.
- M11 at full scale keeps 58 mV at ss_hot, under the 0.1 V of the plan.
