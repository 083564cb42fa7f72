Headroom
========

Every NMOS current source of the stage is a whole number of 2.5/1 um fingers at 5 uA each from VBN, and every PMOS source sits under a cascode whose gate comes from a small diode. The tightest case is ss_cold (ss, 1.14 V, 0 C), where the thresholds are highest, and the rule is that every current source keeps 50 mV or more between VDS and VDSAT there and at ss, 1.26 V.

The check is the headroom testbench (benches/headroom.sp). It holds the ota and the bias cell in phase 2 with the DC hold of the open-loop testbench, takes the operating point at zero output and at plus full scale (OUTP at 0.85 V, OUTN at 0.35 V), and prints VDS - VDSAT in mV of every current source, cascode and pair, with PSP's vdss as VDSAT. It also prints the least margin, the folding-source and tail currents, and the static common modes. No row of the specification reads it, so ``signoff run`` notes it as not run. The two runs that the rule needs are one make target:

.. code-block:: sh

   make headroom
   # signoff sim signoff/umaveld.toml headroom --schematic --corner ss_cold
   # signoff sim signoff/umaveld.toml headroom --schematic --corner ss_cold --at vdd=1.26

Results
-------

The table gives VDS - VDSAT in mV from ``signoff sim signoff/umaveld.toml headroom --schematic`` at each corner named, on the schematic with estimated wire loads. The two columns marked ss, 1.26 V are ``--corner ss_cold --at vdd=1.26`` and ``--corner ss_hot --at vdd=1.26``. Sources are the devices that the rule covers, and the rest are cascodes and pairs. The lowest figure of each column among the sources is 52 mV at ss_cold and 54 mV at ss, 1.26 V, 0 C.

========  ===========================  ========  ==========  ===========  ======  ===  =======  ======
Device    Role                         ss_cold   ss, 1.26 V  ss, 1.26 V   ss_hot  tt   ff_cold  ff_hot
                                                 0 C         100 C
========  ===========================  ========  ==========  ===========  ======  ===  =======  ======
MN1       source, replica leg          68        168         210          110     203  320      367
M0        source, tail                 52        61          94           83      75   81       117
M9, M10   source, sinks                94        110         155          134     125  131      181
M3, M4    source, folding              55        64          72           63      61   61       68
M7        source, cascode bias         236       344         287          179     315  433      381
M17       source, VNC leg              170       267         127          36      209  322      184
M19       source, VTC leg              257       358         255          157     312  421      321
M11       source, second stage         373       486         442          329     411  475      434
M12       source, second stage         407       403         335          339     383  395      326
MTA, MTB  source, cmfb1 tails          63        162         204          104     198  315      361
MTF       source, cmfb1 fixed current  89        105         149          128     119  126      174
MD        source, cmfb1 replica        52        61          68           59      58   58       63
MX, MY    source, cmfb1 mirror         52        54          60           57      50   43       49
MPN       source, cmfb1 VPC leg        236       344         287          179     315  433      381
MPQ       source, cmfb1 VNC leg        170       267         127          36      209  322      184
MT        source, cmfb2 tail           119       124         140          135     165  201      217
MM        source, cmfb2 mirror         472       576         530          426     549  649      605
M0C       cascode, tail                86        80          5            12      92   137      59
M5, M6    cascode, folding             244       240         116          120     162  146      18
M15, M16  cascode, sinks               162       261         153          58      214  328      223
MDC       cascode, cmfb1 replica       242       233         114          123     159  138      19
MXC       cascode, cmfb1 mirror        229       227         105          107     153  140      17
MFC       cascode, cmfb1 fixed         168       272         159          60      221  340      228
M1, M2    input pair                   394       503         365          258     367  419      286
MA1, MA2  cmfb1 pairs                  235       254         159          141     186  188      93
MC1, MC2  cmfb2 pair                   204       325         263          143     249  334      277
========  ===========================  ========  ==========  ===========  ======  ===  =======  ======

Where a pair of devices has two figures, the table gives the smaller. At full scale the output devices keep, in mV:

=================  ========  ==========  ===========  ======  ===  =======  ======
Device             ss_cold   ss, 1.26 V  ss, 1.26 V   ss_hot  tt   ff_cold  ff_hot
                             0 C         100 C
=================  ========  ==========  ===========  ======  ===  =======  ======
M11 at 0.85 V      116       229         186          72      155  218      177
M14 at 0.35 V      158       153         85           89      133  145      76
=================  ========  ==========  ===========  ======  ===  =======  ======

Each folding source carries 1.20 times the whole tail at every corner (fold_ratio, 1.196 to 1.200), so a fully steered pair leaves the other folding cascode about 30 uA.

Limits of the bias
------------------

Three cascode margins are small at the hot corners, and they are the price of the sources' 50 mV at ss_cold.

- M0C. The tail node is VICM less the input pair's VGS, and VTC comes from a long diode (M20) whose VGS grows with temperature. A longer M20 would take M0 over 60 mV at ss_cold but put M0C into triode at ss_hot, so M0C keeps only 5 to 12 mV at ss, 100 C.
- M5, M6, MDC and MXC at ff_hot. M3 and M5 share the source-gate voltage of M11 (0.48 V at ff_hot), and their two VDSATs take 0.40 V of it. The cascode bias leaves the sources 55 mV at ss_cold, and it grows to 68 mV at ff_hot, so the cascodes keep 17 to 19 mV there. The open-loop gain is lowest at ff_hot (68.2 dB), partly for this reason.
- M11 at full scale keeps 72 mV at ss_hot, under the 0.1 V of the plan, as the first cut did (60 mV).
