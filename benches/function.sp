Umaveld function: ten samples across the range at 20 MS/s
.include ../cells/ota.sp
.include ../cells/umaveld.sp
.include adc_sampler.sp
.param vincm=0.6

* Supply and references
Vdd vdd 0 {vdd}
* The bias current comes from its own copy of the supply, so Vdd carries only the stage
Vibias ibias_sup 0 {vdd}
Ibias ibias_sup ibias 20u
Ribias ibias_sup ibias 1Meg
Vocm vocm_src 0 0.6
Rocm vocm_src vocm 100
Vicm vicm_src 0 0.8
Ricm vicm_src vicm 100
Ven en 0 {vdd}

* Clocks, phase 1 first
* CK1 falls 0.2 ns before CK2 rises and rises 0.2 ns after CK2 falls (50% points).
Vck1 ck1_src 0 PULSE({vdd} 0 24.8n 0.1n 0.1n 24.3n 50n)
Rck1 ck1_src ck1 50
Vck2 ck2_src 0 PULSE(0 {vdd} 25n 0.1n 0.1n 23.9n 50n)
Rck2 ck2_src ck2 50

* Input at the common mode vincm, 0.6 V unless a run sets it
* One warm-up period on the first sample, then one sample a period, ends of the range first.
* A second warm-up period left error_pct and power_mw as they were and moved the printed gap and
* delay by under 0.001 ns, for a tenth more run time.
* Each change falls inside a phase 2, while the input switches are open.
Vinp inp_src 0 PWL(0 {vincm-0.125} 80n {vincm-0.125} 80.1n {vincm+0.125} 130n {vincm+0.125} 130.1n {vincm-0.09722}
+ 180n {vincm-0.09722} 180.1n {vincm+0.09722} 230n {vincm+0.09722} 230.1n {vincm-0.069445} 280n {vincm-0.069445} 280.1n {vincm+0.069445}
+ 330n {vincm+0.069445} 330.1n {vincm-0.041665} 380n {vincm-0.041665} 380.1n {vincm+0.041665} 430n {vincm+0.041665} 430.1n {vincm-0.01389}
+ 480n {vincm-0.01389} 480.1n {vincm+0.01389})
Vinn inn_src 0 PWL(0 {vincm+0.125} 80n {vincm+0.125} 80.1n {vincm-0.125} 130n {vincm-0.125} 130.1n {vincm+0.09722}
+ 180n {vincm+0.09722} 180.1n {vincm-0.09722} 230n {vincm-0.09722} 230.1n {vincm+0.069445} 280n {vincm+0.069445} 280.1n {vincm-0.069445}
+ 330n {vincm-0.069445} 330.1n {vincm+0.041665} 380n {vincm+0.041665} 380.1n {vincm-0.041665} 430n {vincm-0.041665} 430.1n {vincm+0.01389}
+ 480n {vincm+0.01389} 480.1n {vincm-0.01389})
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
save v(adcp) v(adcn) v(ck2) v(xdut.p1d) v(xdut.p2) i(vdd)

* Against a 50 ps cap, error_pct at tt moved by 0.00002 and power_mw by 0.00001 in 0.7 of the run time.
* Against 100 ps, a 200 ps cap moved error_pct at tt by 0.00003, power_mw by under 0.00001 and the
* printed CK2-to-P2 delay by 0.0003 ns, in 0.8 of the Newton iterations. A 500 ps cap moved
* error_pct by 0.0007.
tran 20p 550n 0 200p

* Samples at the end of each phase 2, after the ADC switch has opened
let vdiff = v(adcp) - v(adcn)
let vin = vector(10)
let vin[0] = -0.25
let vin[1] = 0.25
let vin[2] = -0.19444
let vin[3] = 0.19444
let vin[4] = -0.13889
let vin[5] = 0.13889
let vin[6] = -0.08333
let vin[7] = 0.08333
let vin[8] = -0.02778
let vin[9] = 0.02778
let vadc = vector(10)
let adc0 = 1e3
meas tran adc0 find vdiff at=99.5n
let vadc[0] = adc0
let adc1 = 1e3
meas tran adc1 find vdiff at=149.5n
let vadc[1] = adc1
let adc2 = 1e3
meas tran adc2 find vdiff at=199.5n
let vadc[2] = adc2
let adc3 = 1e3
meas tran adc3 find vdiff at=249.5n
let vadc[3] = adc3
let adc4 = 1e3
meas tran adc4 find vdiff at=299.5n
let vadc[4] = adc4
let adc5 = 1e3
meas tran adc5 find vdiff at=349.5n
let vadc[5] = adc5
let adc6 = 1e3
meas tran adc6 find vdiff at=399.5n
let vadc[6] = adc6
let adc7 = 1e3
meas tran adc7 find vdiff at=449.5n
let vadc[7] = adc7
let adc8 = 1e3
meas tran adc8 find vdiff at=499.5n
let vadc[8] = adc8
let adc9 = 1e3
meas tran adc9 find vdiff at=549.5n
let vadc[9] = adc9
let error = abs(vadc - 2 * vin)
let error_pct = 100 * vecmax(error) / 1.0

* Power over ten whole periods after the warm-up, plus the 20 uA bias current that
* a chip would draw from the same supply
let supply = 0
meas tran supply avg i(vdd) from=50n to=550n
let power_mw = 1e3 * (-supply + 20u) * vsup

* P1D falling to P2 rising inside the stage, sixth period
let half = vsup / 2
let p1dfall = 0
let p2rise = 0
meas tran p1dfall when v(xdut.p1d)=$&half fall=6
meas tran p2rise when v(xdut.p2)=$&half rise=6
let gap_ns = 1e9 * (p2rise - p1dfall)

* CK2 at the stage's pin to P2, same edge
let ck2rise = 0
meas tran ck2rise when v(ck2)=$&half rise=6
let delay_ns = 1e9 * (p2rise - ck2rise)

if vecmax(vadc) < 1e3
  echo "error_pct = $&error_pct"
else
  echo "a sample was not found; error_pct not printed"
end
if supply < 0
  echo "power_mw = $&power_mw"
end
if p1dfall > 0 & p2rise > p1dfall
  echo "p1d_p2_gap_ns = $&gap_ns"
end
if ck2rise > 0 & p2rise > ck2rise
  echo "ck2_p2_ns = $&delay_ns"
end
.endc

.end
