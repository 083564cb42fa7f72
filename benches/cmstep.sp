* Umaveld cmstep: output common mode through one full-scale step into both ADC front ends, for the mismatch samples
.include ../cells/ota.sp
.include ../cells/umaveld.sp
.include adc_sampler.sp
.param vdd=1.2

* Supply and references
Vdd vdd 0 {vdd}
Vocm vocm_src 0 0.6
Vicm vicm_src 0 0.8
Ven en 0 {vdd}

* Clocks at the stage's smallest gap
* 50% points: CK1 falls at 4.95 ns and CK2 rises 0.2 ns later, CK2 falls at 29.95 ns and
* CK1 rises 0.2 ns later, every 50 ns. The first phase 1 is short, since the operating point
* already holds the stage in phase 1.
Vck1 ck1_src 0 PULSE({vdd} 0 4.9n 100p 100p 25.1n 50n)
Vck2 ck2_src 0 PULSE(0 {vdd} 5.1n 100p 100p 24.7n 50n)
Vck2b ck2b_src 0 PULSE({vdd} 0 5.1n 100p 100p 24.7n 50n)

* Input, 0.6 V common mode
* Minus full scale for one period, then plus full scale, changed inside phase 2 while the
* input switches are open. The ADC capacitors hold minus full scale into the second phase 2.
Vinp inp_src 0 PWL(0 0.475 15n 0.475 16n 0.725)
Vinn inn_src 0 PWL(0 0.725 15n 0.725 16n 0.475)

* Each copy of the stage draws its own mismatch, so a run holds one sample for each front end.
* Stage into the bootstrapped front end
Ibias1 vdd ibias_boot 20u
Ribias1 vdd ibias_boot 1Meg
Rocm1 vocm_src vocm_boot 100
Ricm1 vicm_src vicm_boot 100
Rck11 ck1_src ck1_boot 50
Rck21 ck2_src ck2_boot 50
Rinp1 inp_src inp_boot 200
Rinn1 inn_src inn_boot 200
Xboot inp_boot inn_boot outp_boot outn_boot vocm_boot vicm_boot ibias_boot ck1_boot ck2_boot en vdd 0 umaveld
Xadcboot outp_boot outn_boot ck2_boot adcp_boot adcn_boot adc_sampler

* Stage into the datasheet's transmission gate, whose clocks come through their own 50 ohm
Ibias2 vdd ibias_gate 20u
Ribias2 vdd ibias_gate 1Meg
Rocm2 vocm_src vocm_gate 100
Ricm2 vicm_src vicm_gate 100
Rck12 ck1_src ck1_gate 50
Rck22 ck2_src ck2_gate 50
Rinp2 inp_src inp_gate 200
Rinn2 inn_src inn_gate 200
Xgate inp_gate inn_gate outp_gate outn_gate vocm_gate vicm_gate ibias_gate ck1_gate ck2_gate en vdd 0 umaveld
Rckadc ck2_src ck2_adc 50
Rckbadc ck2b_src ck2b_adc 50
Xadcgate outp_gate outn_gate ck2_adc ck2b_adc adcp_gate adcn_gate vdd adc_sampler_tg

* The phase generator's interlock is a latch, so the operating point gets a first guess in phase 1.
.nodeset v(xboot.p1)={vdd} v(xboot.p1b)=0 v(xboot.p1d)={vdd} v(xboot.p1db)=0 v(xboot.p2)=0 v(xboot.p2b)={vdd}
.nodeset v(xgate.p1)={vdd} v(xgate.p1b)=0 v(xgate.p1d)={vdd} v(xgate.p1db)=0 v(xgate.p2)=0 v(xgate.p2b)={vdd}

* The hold register starts full, as in a stage that has been running, and .ic holds it there through
* the operating point. A nodeset let a third of the mismatch samples start it part empty. The
* startup bench runs its flush from power-up.
.ic v(xboot.xphase.xhold0.net4)={vdd} v(xboot.xphase.xhold0.net6)=0 v(xboot.xphase.xhold0.net5)={vdd} v(xboot.xphase.xhold1.net4)={vdd} v(xboot.xphase.xhold1.net6)=0 v(xboot.xphase.xhold1.net5)={vdd} v(xboot.xphase.xhold2.net4)={vdd} v(xboot.xphase.xhold2.net6)=0 v(xboot.xphase.xhold2.net5)={vdd} v(xboot.xphase.xhold3.net4)={vdd} v(xboot.xphase.xhold3.net6)=0 v(xboot.xphase.xhold3.net5)={vdd}
.ic v(xgate.xphase.xhold0.net4)={vdd} v(xgate.xphase.xhold0.net6)=0 v(xgate.xphase.xhold0.net5)={vdd} v(xgate.xphase.xhold1.net4)={vdd} v(xgate.xphase.xhold1.net6)=0 v(xgate.xphase.xhold1.net5)={vdd} v(xgate.xphase.xhold2.net4)={vdd} v(xgate.xphase.xhold2.net6)=0 v(xgate.xphase.xhold2.net5)={vdd} v(xgate.xphase.xhold3.net4)={vdd} v(xgate.xphase.xhold3.net6)=0 v(xgate.xphase.xhold3.net5)={vdd}

* Each ADC capacitor starts from a previous sample at minus full scale. Left to the operating point,
* the off gate's leakage set it (0.86 V at ff_hot, which put 100 mV into the first phase 2).
.ic v(adcp_boot)=0.35 v(adcn_boot)=0.85 v(adcp_gate)=0.35 v(adcn_gate)=0.85

.csparam vsup={vdd}

.control
save v(vocm_src) v(ck2_boot) v(outp_boot) v(outn_boot) v(ck2_gate) v(outp_gate) v(outn_gate)

* Steps are capped at 500 ps, since the edges set the steps where the common mode moves. Against a
* 50 ps cap the nominal figures at tt and ff_cold moved by under 0.05 mV, and against 200 ps
* cm_worst_mv moved by 0.04 mV or less at tt, ff_cold and ff_hot and by 0.05 mV in sample 15 at
* ff_hot, the worst sample there.
* KLU solves this two-copy circuit about a sixth faster than the default solver, with the same figures.
* The run ends before the second falling CK2 edge, whose time is the first one's plus a period, so
* that the edges of the next phase 1, a seventh of the run, are not simulated.
option klu
tran 50p 79.5n 0 500p

* Amplification windows of the first and second periods, from the rising CK2 edge at the
* cell's pin to 0.5 ns before its falling edge, as the settling measure takes them. The second
* falling edge is not simulated: it comes one period after the first, as the clocks repeat. The
* common mode is taken against the VOCM source, since the pin moves behind its 100 ohm.
let half = vsup/2
let worst = -1
let found = 0
* Figure names are built from the copy and a unit suffix, since ngspice joins variables only so
set millivolts = _mv
set volts = _v
foreach copy boot gate
  let rise_hold = -1
  let fall_hold = -1
  let rise_step = -1
  let fall_step = -1
  meas tran rise_hold when v(ck2_$copy)=half rise=1
  meas tran fall_hold when v(ck2_$copy)=half fall=1
  meas tran rise_step when v(ck2_$copy)=half rise=2
  let fall_step = fall_hold + 50n
  if (rise_hold > 1n & fall_hold > rise_hold & rise_step > fall_hold & fall_step > rise_step)
    let end_hold = fall_hold - 0.5n
    let end_step = fall_step - 0.5n
    let cmsigned = (v(outp_$copy) + v(outn_$copy))/2 - v(vocm_src)
    let cm = abs(cmsigned)
    let hold = -1
    let step = -1
    let final = 1
    let stepped = 0
    meas tran hold max cm from=rise_hold to=end_hold
    meas tran step max cm from=rise_step to=end_step
    meas tran final find cmsigned at=end_step
    let vd = v(outp_$copy) - v(outn_$copy)
    meas tran stepped find vd at=end_step
    echo "step_$copy$volts = $&stepped"

    * A stage that never steps would hold its common mode well, so the step itself must land
    * within 5% of +0.5 V. Gain error and the worst offset sample take under 2% of it.
    if (abs(stepped - 0.5) > 0.025)
      echo "error: the $copy copy stepped to $&stepped V, not +0.5 V"
    else
      if (hold >= 0 & step >= 0 & final < 1)
        let hold_mv = 1e3*hold
        let step_mv = 1e3*step
        let final_mv = 1e3*final
        echo "cm_hold_$copy$millivolts = $&hold_mv"
        echo "cm_step_$copy$millivolts = $&step_mv"
        echo "cm_final_$copy$millivolts = $&final_mv"
        compose both values $&worst $&hold $&step
        let worst = vecmax(both)
        let found = found + 1
      else
        echo "error: a common-mode measure of the $copy copy found nothing"
      end
    end
  else
    echo "error: the CK2 edges of the $copy copy were not found"
  end
end

* The row's figure only when both copies were measured
if (found = 2)
  let worst_mv = 1e3*worst
  echo "cm_worst_mv = $&worst_mv"
else
  echo "error: cm_worst_mv not printed"
end
.endc

.end
