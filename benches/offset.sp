* Umaveld offset: zero differential input at 20 MS/s into the ADC sampler
.include ../cells/ota.sp
.include ../cells/umaveld.sp
.include adc_sampler.sp
.param vdd=1.2

* Supply and references
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Ribias vdd ibias 1Meg
Vocm vocm_src 0 0.6
Rocm vocm_src vocm 100
Vicm vicm_src 0 0.8
Ricm vicm_src vicm 100
Ven en 0 {vdd}

* Clocks, three periods starting in phase 1
* The 50% points of CK2 rise at 5.05 ns plus whole periods and fall 24 ns later. CK1 falls
* 0.2 ns before CK2 rises and rises 0.2 ns after CK2 falls.
* The operating point is already phase 1, so the first phase 1 lasts 5 ns. At 25 ns it moved the
* figures by under 0.001 mV. A fourth period moved the offset by under 0.0001 mV and the worst
* common mode by under 0.06 mV in the samples tried, for a third more run time.
Vck1 ck1_src 0 PULSE({vdd} 0 4.8n 100p 100p 24.3n 50n)
Rck1 ck1_src ck1 50
Vck2 ck2_src 0 PULSE(0 {vdd} 5n 100p 100p 23.9n 50n)
Rck2 ck2_src ck2 50

* Input, both sides at 0.6 V
Vin in_src 0 0.6
Rinp in_src inp 200
Rinn in_src inn 200

Xdut inp inn outp outn vocm vicm ibias ck1 ck2 en vdd 0 umaveld

* The phase generator's interlock is a latch. Without a first guess in phase 1 the operating point
* often fails and falls back to a transient one.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}

* The hold register starts full, as in a stage that has been running, and .ic holds it there through
* the operating point. A nodeset let a third of the mismatch samples start it part empty. The
* startup bench runs its flush from power-up.
.ic v(xdut.xphase.xhold0.net4)={vdd} v(xdut.xphase.xhold0.net6)=0 v(xdut.xphase.xhold0.net5)={vdd} v(xdut.xphase.xhold1.net4)={vdd} v(xdut.xphase.xhold1.net6)=0 v(xdut.xphase.xhold1.net5)={vdd} v(xdut.xphase.xhold2.net4)={vdd} v(xdut.xphase.xhold2.net6)=0 v(xdut.xphase.xhold2.net5)={vdd} v(xdut.xphase.xhold3.net4)={vdd} v(xdut.xphase.xhold3.net6)=0 v(xdut.xphase.xhold3.net5)={vdd}

* ADC sampler
Xadc outp outn ck2 adcp adcn adc_sampler

* Steps are capped at 200 ps. The kick at the CK2 edge lasts about 50 ps, and the edges set the steps
* there. Against the 50 ps cap that this deck had, the worst common mode of the 30 samples at tt
* moved by -0.08 to +0.09 mV (the worst sample, 15, by -0.01 mV), the offset by 0.00005 mV or less
* and its sigma not at all, in 0.6 of the run time. Time points forced every 10 ps and every 2 ps
* across the kick read it 0.15 and 0.19 mV above the 50 ps cap at tt nominal, so the reading of
* this peak moves by about that much with where the time points land.
* The run ends just after the last reading, ahead of the falling CK2 edge and its steps.
.tran 50p 128.6n 0 200p
.save v(outp) v(outn) v(vocm_src)

* Last phase 2, from its CK2 edge at 105.05 ns to 0.5 ns before CK2 falls, ahead of the ADC switch kick
* The common mode is taken against the 0.6 V source, because the VOCM pin sits behind its 100 ohm
* and moves with every kick.
.meas tran vout find par('v(outp) - v(outn)') at=128.55n
.meas tran vos_mv param='vout / 2 * 1000'
.meas tran cm_start find par('(v(outp) + v(outn)) / 2 - v(vocm_src)') at=106.05n
.meas tran cm_start_mv param='cm_start * 1000'
.meas tran cm_worst max par('abs((v(outp) + v(outn)) / 2 - v(vocm_src))') from=105.05n to=128.55n
.meas tran cm_worst_mv param='cm_worst * 1000'

.end
