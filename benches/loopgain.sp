Umaveld loopgain: loop gain of the stage frozen in each phase, Middlebrook's double injection (written out by tools/loop_decks.py)
.include ../cells/ota.sp
.include adc_sampler.sp

* supply and references
VDD VDD 0 {vdd}
IB VDD IBIAS 20u
RIB VDD IBIAS 1meg
VOCMS OCMS 0 0.6
ROCM OCMS VOCM 100
VICMS ICMS 0 0.8
RICM ICMS VICM 100
XCDI VICM 0 cap_cmim w=36.5u l=36.5u
XCDO VOCM 0 cap_cmim w=36.5u l=36.5u
XCDR VREF1 VDD cap_cmim w=36.5u l=36.5u

* inputs, 0.6 V common mode from 200 ohm a side
VINPS INPS 0 0.6
VINNS INNS 0 0.6
RINP INPS INP 200
RINN INNS INN 200

* phase lines, frozen in phase 2 unless altered
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP1D P1D 0 0
VP1DB P1DB 0 {vdd}
VP2 P2 0 {vdd}
VP2B P2B 0 0

* the stage around its ota, with the loops opened by 0 V sources
XB IBIAS VBN VREF1 VDD 0 bias
XO SP SN OUTP OUTN VOCM VREF1 VBN P1 P1B CM1A CM1B CM2A CM2B VDD 0 ota
XS INP INN SAP SAN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD 0 scnet

* breaks: the opamp side is the + node of each source, current injected there
VLP SP SAP dc 0 ac 0
VLN SN SAN dc 0 ac 0
ILP 0 SP dc 0 ac 0
ILN 0 SN dc 0 ac 0
VL1 CM1B CM1A dc 0 ac 0
IL1 0 CM1B dc 0 ac 0
VL2 CM2B CM2A dc 0 ac 0
IL2 0 CM2B dc 0 ac 0

* DC hold of the floating summing nodes in phase 2. Equal resistors to the
* output and to VHP/VHN set the input at 0.8 V and OUTP - OUTN = VHN - VHP.
* They sit on the network side of the break, so the loop they close is the
* one measured. 1 Gohm keeps the error from the input pair's gate current
* near 1 mV, where 1 Tohm would move the summing nodes by volts.
RFP OUTP SAP 1g noisy=0
RFN OUTN SAN 1g noisy=0
RHP HP SAP 1g noisy=0
RHN HN SAN 1g noisy=0
VHP HP 0 1.0
VHN HN 0 1.0

* ADC sampler, closed in phase 2
XADC OUTP OUTN P2 AP AN adc_sampler

.control
save SP SN SAP SAN OUTP OUTN CM1A CM1B CM2A CM2B vlp#branch vln#branch vl1#branch vl2#branch
let vddv = @VDD[dc]

* differential loop, phase 2, zero output
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.0
alter VHN dc=1.0
alter VLP ac=0.5
alter VLN ac=-0.5
ac dec 20 1 10g
let tv = -(v(SAP)-v(SAN))/(v(SP)-v(SN))
alter VLP ac=0
alter VLN ac=0
alter ILP ac=0.5
alter ILN ac=-0.5
ac dec 20 1 10g
let ina = (i(VLP)-i(VLN))
let tv2 = ac1.tv
let ti = ina/(1-ina)
alter ILP ac=0
alter ILN ac=0
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "pm_diff_deg = $&pm"
echo "ugf_diff_mhz = $&fmhz"

* differential loop, plus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=0.75
alter VHN dc=1.25
alter VLP ac=0.5
alter VLN ac=-0.5
ac dec 20 1 10g
let tv = -(v(SAP)-v(SAN))/(v(SP)-v(SN))
alter VLP ac=0
alter VLN ac=0
alter ILP ac=0.5
alter ILN ac=-0.5
ac dec 20 1 10g
let ina = (i(VLP)-i(VLN))
let tv2 = ac3.tv
let ti = ina/(1-ina)
alter ILP ac=0
alter ILN ac=0
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "pm_diff_deg = $&pm"
echo "ugf_diff_pos_mhz = $&fmhz"

* differential loop, minus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.25
alter VHN dc=0.75
alter VLP ac=0.5
alter VLN ac=-0.5
ac dec 20 1 10g
let tv = -(v(SAP)-v(SAN))/(v(SP)-v(SN))
alter VLP ac=0
alter VLN ac=0
alter ILP ac=0.5
alter ILN ac=-0.5
ac dec 20 1 10g
let ina = (i(VLP)-i(VLN))
let tv2 = ac5.tv
let ti = ina/(1-ina)
alter ILP ac=0
alter ILN ac=0
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "pm_diff_deg = $&pm"
echo "ugf_diff_neg_mhz = $&fmhz"

* stage-1 common-mode loop, phase 2
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.0
alter VHN dc=1.0
alter VL1 ac=1
ac dec 20 1 10g
let tv = -v(CM1A)/v(CM1B)
alter VL1 ac=0
alter IL1 ac=1
ac dec 20 1 10g
let ina = i(VL1)
let tv2 = ac7.tv
let ti = ina/(1-ina)
alter IL1 ac=0
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "pm_cm1_deg = $&pm"
echo "ugf_cm1_ph2_mhz = $&fmhz"

* stage-1 common-mode loop, phase 1
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VL1 ac=1
ac dec 20 1 10g
let tv = -v(CM1A)/v(CM1B)
alter VL1 ac=0
alter IL1 ac=1
ac dec 20 1 10g
let ina = i(VL1)
let tv2 = ac9.tv
let ti = ina/(1-ina)
alter IL1 ac=0
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "pm_cm1_deg = $&pm"
echo "ugf_cm1_ph1_mhz = $&fmhz"

* stage-2 common-mode loop, phase 1
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VL2 ac=1
ac dec 20 1 10g
let tv = -v(CM2A)/v(CM2B)
alter VL2 ac=0
alter IL2 ac=1
ac dec 20 1 10g
let ina = i(VL2)
let tv2 = ac11.tv
let ti = ina/(1-ina)
alter IL2 ac=0
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "pm_cm2_deg = $&pm"
echo "ugf_cm2_ph1_mhz = $&fmhz"

* stage-2 common-mode loop, phase 2
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VL2 ac=1
ac dec 20 1 10g
let tv = -v(CM2A)/v(CM2B)
alter VL2 ac=0
alter IL2 ac=1
ac dec 20 1 10g
let ina = i(VL2)
let tv2 = ac13.tv
let ti = ina/(1-ina)
alter IL2 ac=0
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "pm_cm2_deg = $&pm"
echo "ugf_cm2_ph2_mhz = $&fmhz"
.endc
.end
