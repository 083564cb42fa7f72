* Umaveld settling: full-scale steps at 20 MS/s into both ADC front ends
.include ../cells/ota.sp
.include ../cells/umaveld.sp
.include adc_sampler.sp
.param vdd=1.2
.param vincm=0.6

* Supply and references
Vdd vdd 0 {vdd}
Vocm vocm_src 0 0.6
Vicm vicm_src 0 0.8
Ven en 0 {vdd}

* Clocks
* Two ordinary periods, then CK2 is held 150 ns twice with one phase 1 between. Edges are 100 ps,
* CK2 rises 0.2 ns after CK1 falls and CK1 rises 0.2 ns after CK2 falls (50% points), so the held
* phases start at 125.05 ns and 301.05 ns. The differential output is within 1 uV of its 300 ns
* value after 100 ns held, and the common mode within 0.05 mV after 150 ns.
Vck1 ck1_src 0 PWL(0 {vdd} 24.8n {vdd} 24.9n 0
+ 49.2n 0 49.3n {vdd} 74.8n {vdd} 74.9n 0
+ 99.2n 0 99.3n {vdd} 124.8n {vdd} 124.9n 0
+ 275.2n 0 275.3n {vdd} 300.8n {vdd} 300.9n 0
+ 451.2n 0 451.3n {vdd})
Vck2 ck2_src 0 PWL(0 0 25n 0 25.1n {vdd} 49n {vdd} 49.1n 0
+ 75n 0 75.1n {vdd} 99n {vdd} 99.1n 0
+ 125n 0 125.1n {vdd} 275n {vdd} 275.1n 0
+ 301n 0 301.1n {vdd} 451n {vdd} 451.1n 0)

* The transmission-gate front end drives its PMOS gates from a complementary CK2 of its own
Vck2b ck2b_src 0 PWL(0 {vdd} 25n {vdd} 25.1n 0 49n 0 49.1n {vdd}
+ 75n {vdd} 75.1n 0 99n 0 99.1n {vdd}
+ 125n {vdd} 125.1n 0 275n 0 275.1n {vdd}
+ 301n {vdd} 301.1n 0 451n 0 451.1n {vdd})

* Input at the common mode vincm, 0.6 V unless a run sets it
* Minus full scale through the warm-up, plus full scale for the first step, minus for the second.
* Each change falls inside a phase 2, while the input switches are open.
Vinp inp_src 0 PWL(0 {vincm-0.125} 85n {vincm-0.125} 86n {vincm+0.125} 200n {vincm+0.125} 201n {vincm-0.125})
Vinn inn_src 0 PWL(0 {vincm+0.125} 85n {vincm+0.125} 86n {vincm-0.125} 200n {vincm-0.125} 201n {vincm+0.125})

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

* Stage into the transmission-gate front end
* The gate's clocks come through their own 50 ohm, so the stage's CK2 pin sees no more load than in the other copy.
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

* The phase generator's interlock is a latch. Without a first guess in phase 1 the operating point
* often fails and falls back to a transient one.
.nodeset v(xboot.p1)={vdd} v(xboot.p1b)=0 v(xboot.p1d)={vdd} v(xboot.p1db)=0 v(xboot.p2)=0 v(xboot.p2b)={vdd}
.nodeset v(xgate.p1)={vdd} v(xgate.p1b)=0 v(xgate.p1d)={vdd} v(xgate.p1db)=0 v(xgate.p2)=0 v(xgate.p2b)={vdd}

* The hold register starts full, as in a stage that has been running, and .ic holds it there through
* the operating point. A nodeset let a third of the mismatch samples start it part empty. The
* startup bench runs its flush from power-up.
.ic v(xboot.xphase.xhold0.net4)={vdd} v(xboot.xphase.xhold0.net6)=0 v(xboot.xphase.xhold0.net5)={vdd} v(xboot.xphase.xhold1.net4)={vdd} v(xboot.xphase.xhold1.net6)=0 v(xboot.xphase.xhold1.net5)={vdd} v(xboot.xphase.xhold2.net4)={vdd} v(xboot.xphase.xhold2.net6)=0 v(xboot.xphase.xhold2.net5)={vdd} v(xboot.xphase.xhold3.net4)={vdd} v(xboot.xphase.xhold3.net6)=0 v(xboot.xphase.xhold3.net5)={vdd}
.ic v(xgate.xphase.xhold0.net4)={vdd} v(xgate.xphase.xhold0.net6)=0 v(xgate.xphase.xhold0.net5)={vdd} v(xgate.xphase.xhold1.net4)={vdd} v(xgate.xphase.xhold1.net6)=0 v(xgate.xphase.xhold1.net5)={vdd} v(xgate.xphase.xhold2.net4)={vdd} v(xgate.xphase.xhold2.net6)=0 v(xgate.xphase.xhold2.net5)={vdd} v(xgate.xphase.xhold3.net4)={vdd} v(xgate.xphase.xhold3.net6)=0 v(xgate.xphase.xhold3.net5)={vdd}

* Steps are capped at 100 ps, where the stage sits settled in its held phases. Against a 50 ps cap
* the tt figures moved by under 0.01 ns and 0.06 mV, in two thirds of the run time. A 200 ps cap
* moved settling by 0.03 ns.
* KLU runs the two copies about a tenth faster, and moved the tt figures by 0.001 ns and 0.02 mV.
.options klu
.tran 50p 456n 0 100p
.save v(vocm_src)
.save v(ck2_boot) v(outp_boot) v(outn_boot) v(adcp_boot) v(adcn_boot) v(xboot.xota.xamp_fp) v(xboot.xota.xamp_fn)
.save v(ck2_gate) v(outp_gate) v(outn_gate) v(adcp_gate) v(adcn_gate) v(xgate.xota.xamp_fp) v(xgate.xota.xamp_fn)
.save v(xboot.p1) v(xboot.drvp) v(xboot.drvn) v(xboot.vcmfb2)
.save v(xgate.p1) v(xgate.drvp) v(xgate.drvn) v(xgate.vcmfb2)

* Short names, one column each. The output common mode is taken against the VOCM source, since
* the pins move behind their 100 ohm with every kick. The extracted ota is flat, so its inner
* nets are named xamp_fp and xamp_fn.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let ref_boot = v(vocm_src)
let ref_gate = v(vocm_src)
let fp_boot = v(xboot.xota.xamp_fp)
let fn_boot = v(xboot.xota.xamp_fn)
let fp_gate = v(xgate.xota.xamp_fp)
let fn_gate = v(xgate.xota.xamp_fn)
wrdata settling.dat v(ck2_boot) v(outp_boot) v(outn_boot) ref_boot v(adcp_boot) v(adcn_boot) fp_boot fn_boot v(ck2_gate) v(outp_gate) v(outn_gate) ref_gate v(adcp_gate) v(adcn_gate) fp_gate fn_gate

* Offset of the driven sink gates from VCMFB2 at the start of each of the four phases 2, read as the
* gates' common mode against VCMFB2. The charge left there stays all phase. It is read 1 ns after P1
* falls, since the switch still conducts through the clock edge and its tail takes about 0.5 ns.
let half = @vdd[dc]/2
let drvcm_boot = (v(xboot.drvp) + v(xboot.drvn))/2 - v(xboot.vcmfb2)
let drvcm_gate = (v(xgate.drvp) + v(xgate.drvn))/2 - v(xgate.vcmfb2)
let p1_boot = v(xboot.p1)
let p1_gate = v(xgate.p1)
set millivolts = _mv
foreach copy boot gate
  let worst = 0
  let count = 0
  foreach edge 1 2 3 4
    let opened = -1
    meas tran opened when p1_$copy=half fall=$edge
    if (opened > 0)
      let when = opened + 1e-9
      let offset = 1
      meas tran offset find drvcm_$copy at=$&when
      if (abs(offset) > abs(worst))
        let worst = offset
      end
      let count = count + 1
    end
  end
  if (count = 4)
    let worst_mv = 1e3*worst
    echo "drv_start_$copy$millivolts = $&worst_mv"
  else
    echo "error: P1 fell $&count times in the $copy copy, not 4"
  end
end
.endc

.end
