* Umaveld cmstep: output common mode through one full-scale step, for the mismatch samples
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

* Clocks at the stage's smallest gap
* 50% points: CK1 falls at 24.95 ns and CK2 rises 0.2 ns later, CK2 falls at 49.95 ns and
* CK1 rises 0.2 ns later, every 50 ns.
Vck1 ck1_src 0 PULSE({vdd} 0 24.9n 100p 100p 25.1n 50n)
Rck1 ck1_src ck1 50
Vck2 ck2_src 0 PULSE(0 {vdd} 25.1n 100p 100p 24.7n 50n)
Rck2 ck2_src ck2 50

* Input, 0.6 V common mode
* Minus full scale for two periods, then plus full scale, changed inside phase 2 while the
* input switches are open. The ADC capacitor holds minus full scale into the third phase 2.
Vinp inp_src 0 PWL(0 0.475 85n 0.475 86n 0.725)
Vinn inn_src 0 PWL(0 0.725 85n 0.725 86n 0.475)
Rinp inp_src inp 200
Rinn inn_src inn 200

Xdut inp inn outp outn vocm vicm ibias ck1 ck2 en vdd 0 umaveld

* The phase generator's interlock is a latch, so the operating point gets a first guess in phase 1.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}

* The hold register starts full, as in a stage that has been running, and .ic holds it there through
* the operating point. A nodeset let a third of the mismatch samples start it part empty. The
* startup bench runs its flush from power-up.
.ic v(xdut.xphase.xhold0.net4)={vdd} v(xdut.xphase.xhold0.net6)=0 v(xdut.xphase.xhold0.net5)={vdd} v(xdut.xphase.xhold1.net4)={vdd} v(xdut.xphase.xhold1.net6)=0 v(xdut.xphase.xhold1.net5)={vdd} v(xdut.xphase.xhold2.net4)={vdd} v(xdut.xphase.xhold2.net6)=0 v(xdut.xphase.xhold2.net5)={vdd} v(xdut.xphase.xhold3.net4)={vdd} v(xdut.xphase.xhold3.net6)=0 v(xdut.xphase.xhold3.net5)={vdd}

* ADC sampler
Xadc outp outn ck2 adcp adcn adc_sampler

.csparam vsup={vdd}

.control
save v(ck2) v(outp) v(outn) v(vocm)

* A 50 ps cap on the step moved the nominal tt figure by 0.01 mV against 20 ps, in 0.6 of the time
tran 50p 151n 0 50p

* Amplification windows of the second and third periods, from the rising CK2 edge at the
* cell's pin to 0.5 ns before its falling edge, as the settling measure takes them
let half = vsup/2
let rise2 = -1
let fall2 = -1
let rise3 = -1
let fall3 = -1
meas tran rise2 when v(ck2)=half rise=2
meas tran fall2 when v(ck2)=half fall=2
meas tran rise3 when v(ck2)=half rise=3
meas tran fall3 when v(ck2)=half fall=3
if (rise2 > 50n & fall2 > rise2 & rise3 > fall2 & fall3 > rise3)
  let end2 = fall2 - 0.5n
  let end3 = fall3 - 0.5n
  let cmsigned = (v(outp) + v(outn))/2 - v(vocm)
  let cm = abs(cmsigned)
  let hold = -1
  let step = -1
  let final = 1
  let stepped = 0
  meas tran hold max cm from=rise2 to=end2
  meas tran step max cm from=rise3 to=end3
  meas tran final find cmsigned at=end3
  let vd = v(outp) - v(outn)
  meas tran stepped find vd at=end3
  echo "step_v = $&stepped"

  * A stage that never steps would hold its common mode well, so the step itself must land
  * within 5% of +0.5 V. Gain error and the worst offset sample take under 2% of it.
  if (abs(stepped - 0.5) > 0.025)
    echo "error: the output stepped to $&stepped V, not +0.5 V; cm_worst_mv not printed"
  else
    if (hold >= 0 & step >= 0 & final < 1)
      let hold_mv = 1e3*hold
      let step_mv = 1e3*step
      compose both values $&hold $&step
      let worst_mv = 1e3*vecmax(both)
      let final_mv = 1e3*final
      echo "cm_hold_mv = $&hold_mv"
      echo "cm_step_mv = $&step_mv"
      echo "cm_final_mv = $&final_mv"
      echo "cm_worst_mv = $&worst_mv"
    else
      echo "error: a common-mode measure found nothing; cm_worst_mv not printed"
    end
  end
else
  echo "error: the CK2 edges were not found; cm_worst_mv not printed"
end
.endc

.end
