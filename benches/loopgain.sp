Umaveld loopgain: loop gain of the stage frozen in each phase, Middlebrook's double injection, with each ADC front end (written out by tools/loop_decks.py)
.include ../cells/ota.sp
.include adc_sampler.sp

* supply, references and inputs, shared through each copy's own resistors
VDD VDD 0 {vdd}
VOCMS OCMS 0 0.6
VICMS ICMS 0 0.8
VINPS INPS 0 0.6
VINNS INNS 0 0.6
VHP HP 0 1.0
VHN HN 0 1.0

* phase lines, frozen in phase 2 unless altered
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP1D P1D 0 0
VP1DB P1DB 0 {vdd}
VP2 P2 0 {vdd}
VP2B P2B 0 0

* Stage into the boot ADC front end
* bias and references, 20 uA from 1 Mohm, 100 ohm to VOCM and VICM, 200 ohm a side at the input
IBboot VDD IBIASboot 20u
RIBboot VDD IBIASboot 1meg
ROCMboot OCMS VOCMboot 100
RICMboot ICMS VICMboot 100
XCDIboot VICMboot 0 cap_cmim w=36.5u l=36.5u
XCDOboot VOCMboot 0 cap_cmim w=36.5u l=36.5u
XCDRboot VREF1boot VDD cap_cmim w=36.5u l=36.5u
RINPboot INPS INPboot 200
RINNboot INNS INNboot 200

* the stage around its ota, with the loops opened by 0 V sources
XBboot IBIASboot VBNboot VREF1boot VDD 0 bias
XOboot SPboot SNboot OUTPboot OUTNboot VOCMboot VREF1boot VBNboot P1 P1B CM1Aboot CM1Bboot CM2Aboot CM2Bboot DRVPboot DRVNboot VDD 0 ota
XSboot INPboot INNboot SAPboot SANboot OUTPboot OUTNboot VICMboot P1 P1B P1D P1DB P2 P2B VDD 0 scnet

* The driven sink gates float in a frozen phase 2. 10 Mohm to VCMFB2 stands for their refresh in
* phase 1 and sets their DC level, and is an open circuit at every frequency of the loops.
RDPboot DRVPboot CM2Bboot 10meg noisy=0
RDNboot DRVNboot CM2Bboot 10meg noisy=0

* breaks: the opamp side is the + node of each source, current injected there
VLPboot SPboot SAPboot dc 0 ac 0
VLNboot SNboot SANboot dc 0 ac 0
ILPboot 0 SPboot dc 0 ac 0
ILNboot 0 SNboot dc 0 ac 0
VL1boot CM1Bboot CM1Aboot dc 0 ac 0
IL1boot 0 CM1Bboot dc 0 ac 0
VL2boot CM2Bboot CM2Aboot dc 0 ac 0
IL2boot 0 CM2Bboot dc 0 ac 0

* DC hold of the floating summing nodes in phase 2. Equal resistors to the
* output and to VHP/VHN set the input at 0.8 V and OUTP - OUTN = VHN - VHP.
* They sit on the network side of the break, so the loop they close is the
* one measured. 1 Gohm keeps the error from the input pair's gate current
* near 1 mV, where 1 Tohm would move the summing nodes by volts.
RFPboot OUTPboot SAPboot 1g noisy=0
RFNboot OUTNboot SANboot 1g noisy=0
RHPboot HP SAPboot 1g noisy=0
RHNboot HN SANboot 1g noisy=0
XADCboot OUTPboot OUTNboot P2 APboot ANboot adc_sampler

* Stage into the gate ADC front end
* bias and references, 20 uA from 1 Mohm, 100 ohm to VOCM and VICM, 200 ohm a side at the input
IBgate VDD IBIASgate 20u
RIBgate VDD IBIASgate 1meg
ROCMgate OCMS VOCMgate 100
RICMgate ICMS VICMgate 100
XCDIgate VICMgate 0 cap_cmim w=36.5u l=36.5u
XCDOgate VOCMgate 0 cap_cmim w=36.5u l=36.5u
XCDRgate VREF1gate VDD cap_cmim w=36.5u l=36.5u
RINPgate INPS INPgate 200
RINNgate INNS INNgate 200

* the stage around its ota, with the loops opened by 0 V sources
XBgate IBIASgate VBNgate VREF1gate VDD 0 bias
XOgate SPgate SNgate OUTPgate OUTNgate VOCMgate VREF1gate VBNgate P1 P1B CM1Agate CM1Bgate CM2Agate CM2Bgate DRVPgate DRVNgate VDD 0 ota
XSgate INPgate INNgate SAPgate SANgate OUTPgate OUTNgate VICMgate P1 P1B P1D P1DB P2 P2B VDD 0 scnet

* The driven sink gates float in a frozen phase 2. 10 Mohm to VCMFB2 stands for their refresh in
* phase 1 and sets their DC level, and is an open circuit at every frequency of the loops.
RDPgate DRVPgate CM2Bgate 10meg noisy=0
RDNgate DRVNgate CM2Bgate 10meg noisy=0

* breaks: the opamp side is the + node of each source, current injected there
VLPgate SPgate SAPgate dc 0 ac 0
VLNgate SNgate SANgate dc 0 ac 0
ILPgate 0 SPgate dc 0 ac 0
ILNgate 0 SNgate dc 0 ac 0
VL1gate CM1Bgate CM1Agate dc 0 ac 0
IL1gate 0 CM1Bgate dc 0 ac 0
VL2gate CM2Bgate CM2Agate dc 0 ac 0
IL2gate 0 CM2Bgate dc 0 ac 0

* DC hold of the floating summing nodes in phase 2. Equal resistors to the
* output and to VHP/VHN set the input at 0.8 V and OUTP - OUTN = VHN - VHP.
* They sit on the network side of the break, so the loop they close is the
* one measured. 1 Gohm keeps the error from the input pair's gate current
* near 1 mV, where 1 Tohm would move the summing nodes by volts.
RFPgate OUTPgate SAPgate 1g noisy=0
RFNgate OUTNgate SANgate 1g noisy=0
RHPgate HP SAPgate 1g noisy=0
RHNgate HN SANgate 1g noisy=0
XADCgate OUTPgate OUTNgate P2 P2B APgate ANgate VDD adc_sampler_tg

* Every AC sweep redoes the operating point, and the plain Newton start fails on this circuit before
* gmin stepping finds it. Going to gmin stepping at once took a sixth off the run at ss_cold and
* left every figure the same.
.options noopiter

.control
save SPboot SNboot SAPboot SANboot CM1Aboot CM1Bboot CM2Aboot CM2Bboot DRVPboot DRVNboot vlpboot#branch vlnboot#branch vl1boot#branch vl2boot#branch SPgate SNgate SAPgate SANgate CM1Agate CM1Bgate CM2Agate CM2Bgate DRVPgate DRVNgate vlpgate#branch vlngate#branch vl1gate#branch vl2gate#branch
let vddv = @VDD[dc]
op
let drive = vector(4)
let drive[0] = abs(v(DRVPboot) - v(CM2Bboot))
let drive[1] = abs(v(DRVNboot) - v(CM2Bboot))
let drive[2] = abs(v(DRVPgate) - v(CM2Bgate))
let drive[3] = abs(v(DRVNgate) - v(CM2Bgate))
let drv_offset_mv = 1e3*vecmax(drive)
echo "drv_offset_mv = $&drv_offset_mv"

* differential loop, phase 2, zero output
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VLPboot ac=0.5
alter VLNboot ac=-0.5
alter VLPgate ac=0.5
alter VLNgate ac=-0.5
ac dec 20 1 10g
let tvboot = -(v(SAPboot)-v(SANboot))/(v(SPboot)-v(SNboot))
let tvgate = -(v(SAPgate)-v(SANgate))/(v(SPgate)-v(SNgate))
alter VLPboot ac=0
alter VLNboot ac=0
alter VLPgate ac=0
alter VLNgate ac=0
alter ILPboot ac=0.5
alter ILNboot ac=-0.5
alter ILPgate ac=0.5
alter ILNgate ac=-0.5
ac dec 20 1 10g
alter ILPboot ac=0
alter ILNboot ac=0
alter ILPgate ac=0
alter ILNgate ac=0
* boot front end
let ina = (i(VLPboot)-i(VLNboot))
let tv2 = ac1.tvboot
let ti = ina/(1-ina)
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
echo "ugf_diff_boot_mhz = $&fmhz"
set wr_singlescale
set wr_vecnames
wrdata loopgain_diff.dat tdb tph
* gate front end
let ina = (i(VLPgate)-i(VLNgate))
let tv2 = ac1.tvgate
let ti = ina/(1-ina)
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
echo "ugf_diff_gate_mhz = $&fmhz"

* differential loop, plus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=0.75
alter VHN dc=1.25
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VLPboot ac=0.5
alter VLNboot ac=-0.5
alter VLPgate ac=0.5
alter VLNgate ac=-0.5
ac dec 20 1 10g
let tvboot = -(v(SAPboot)-v(SANboot))/(v(SPboot)-v(SNboot))
let tvgate = -(v(SAPgate)-v(SANgate))/(v(SPgate)-v(SNgate))
alter VLPboot ac=0
alter VLNboot ac=0
alter VLPgate ac=0
alter VLNgate ac=0
alter ILPboot ac=0.5
alter ILNboot ac=-0.5
alter ILPgate ac=0.5
alter ILNgate ac=-0.5
ac dec 20 1 10g
alter ILPboot ac=0
alter ILNboot ac=0
alter ILPgate ac=0
alter ILNgate ac=0
* boot front end
let ina = (i(VLPboot)-i(VLNboot))
let tv2 = ac3.tvboot
let ti = ina/(1-ina)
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
echo "ugf_diff_pos_boot_mhz = $&fmhz"
* gate front end
let ina = (i(VLPgate)-i(VLNgate))
let tv2 = ac3.tvgate
let ti = ina/(1-ina)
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
echo "ugf_diff_pos_gate_mhz = $&fmhz"

* differential loop, minus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.25
alter VHN dc=0.75
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VLPboot ac=0.5
alter VLNboot ac=-0.5
alter VLPgate ac=0.5
alter VLNgate ac=-0.5
ac dec 20 1 10g
let tvboot = -(v(SAPboot)-v(SANboot))/(v(SPboot)-v(SNboot))
let tvgate = -(v(SAPgate)-v(SANgate))/(v(SPgate)-v(SNgate))
alter VLPboot ac=0
alter VLNboot ac=0
alter VLPgate ac=0
alter VLNgate ac=0
alter ILPboot ac=0.5
alter ILNboot ac=-0.5
alter ILPgate ac=0.5
alter ILNgate ac=-0.5
ac dec 20 1 10g
alter ILPboot ac=0
alter ILNboot ac=0
alter ILPgate ac=0
alter ILNgate ac=0
* boot front end
let ina = (i(VLPboot)-i(VLNboot))
let tv2 = ac5.tvboot
let ti = ina/(1-ina)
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
echo "ugf_diff_neg_boot_mhz = $&fmhz"
* gate front end
let ina = (i(VLPgate)-i(VLNgate))
let tv2 = ac5.tvgate
let ti = ina/(1-ina)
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
echo "ugf_diff_neg_gate_mhz = $&fmhz"

* stage-1 common-mode loop, phase 2
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL1boot ac=1
alter VL1gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM1Aboot)/v(CM1Bboot)
let tvgate = -v(CM1Agate)/v(CM1Bgate)
alter VL1boot ac=0
alter VL1gate ac=0
alter IL1boot ac=1
alter IL1gate ac=1
ac dec 20 1 10g
alter IL1boot ac=0
alter IL1gate ac=0
* boot front end
let ina = i(VL1boot)
let tv2 = ac7.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph2_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL1gate)
let tv2 = ac7.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph2_gate_mhz = $&fmhz"

* stage-1 common-mode loop, phase 2, plus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=0.75
alter VHN dc=1.25
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL1boot ac=1
alter VL1gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM1Aboot)/v(CM1Bboot)
let tvgate = -v(CM1Agate)/v(CM1Bgate)
alter VL1boot ac=0
alter VL1gate ac=0
alter IL1boot ac=1
alter IL1gate ac=1
ac dec 20 1 10g
alter IL1boot ac=0
alter IL1gate ac=0
* boot front end
let ina = i(VL1boot)
let tv2 = ac9.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph2_pos_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL1gate)
let tv2 = ac9.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph2_pos_gate_mhz = $&fmhz"

* stage-1 common-mode loop, phase 2, minus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.25
alter VHN dc=0.75
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL1boot ac=1
alter VL1gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM1Aboot)/v(CM1Bboot)
let tvgate = -v(CM1Agate)/v(CM1Bgate)
alter VL1boot ac=0
alter VL1gate ac=0
alter IL1boot ac=1
alter IL1gate ac=1
ac dec 20 1 10g
alter IL1boot ac=0
alter IL1gate ac=0
* boot front end
let ina = i(VL1boot)
let tv2 = ac11.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph2_neg_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL1gate)
let tv2 = ac11.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph2_neg_gate_mhz = $&fmhz"

* stage-1 common-mode loop, phase 1
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL1boot ac=1
alter VL1gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM1Aboot)/v(CM1Bboot)
let tvgate = -v(CM1Agate)/v(CM1Bgate)
alter VL1boot ac=0
alter VL1gate ac=0
alter IL1boot ac=1
alter IL1gate ac=1
ac dec 20 1 10g
alter IL1boot ac=0
alter IL1gate ac=0
* boot front end
let ina = i(VL1boot)
let tv2 = ac13.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph1_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL1gate)
let tv2 = ac13.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph1_gate_mhz = $&fmhz"

* stage-1 common-mode loop, phase 1, sampling plus full scale
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.725
alter VINNS dc=0.475
alter VL1boot ac=1
alter VL1gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM1Aboot)/v(CM1Bboot)
let tvgate = -v(CM1Agate)/v(CM1Bgate)
alter VL1boot ac=0
alter VL1gate ac=0
alter IL1boot ac=1
alter IL1gate ac=1
ac dec 20 1 10g
alter IL1boot ac=0
alter IL1gate ac=0
* boot front end
let ina = i(VL1boot)
let tv2 = ac15.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph1_pos_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL1gate)
let tv2 = ac15.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph1_pos_gate_mhz = $&fmhz"

* stage-1 common-mode loop, phase 1, sampling minus full scale
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.475
alter VINNS dc=0.725
alter VL1boot ac=1
alter VL1gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM1Aboot)/v(CM1Bboot)
let tvgate = -v(CM1Agate)/v(CM1Bgate)
alter VL1boot ac=0
alter VL1gate ac=0
alter IL1boot ac=1
alter IL1gate ac=1
ac dec 20 1 10g
alter IL1boot ac=0
alter IL1gate ac=0
* boot front end
let ina = i(VL1boot)
let tv2 = ac17.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph1_neg_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL1gate)
let tv2 = ac17.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm1_ph1_neg_gate_mhz = $&fmhz"

* stage-2 common-mode loop, phase 1
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL2boot ac=1
alter VL2gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM2Aboot)/v(CM2Bboot)
let tvgate = -v(CM2Agate)/v(CM2Bgate)
alter VL2boot ac=0
alter VL2gate ac=0
alter IL2boot ac=1
alter IL2gate ac=1
ac dec 20 1 10g
alter IL2boot ac=0
alter IL2gate ac=0
* boot front end
let ina = i(VL2boot)
let tv2 = ac19.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph1_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL2gate)
let tv2 = ac19.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph1_gate_mhz = $&fmhz"

* stage-2 common-mode loop, phase 1, sampling plus full scale
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.725
alter VINNS dc=0.475
alter VL2boot ac=1
alter VL2gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM2Aboot)/v(CM2Bboot)
let tvgate = -v(CM2Agate)/v(CM2Bgate)
alter VL2boot ac=0
alter VL2gate ac=0
alter IL2boot ac=1
alter IL2gate ac=1
ac dec 20 1 10g
alter IL2boot ac=0
alter IL2gate ac=0
* boot front end
let ina = i(VL2boot)
let tv2 = ac21.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph1_pos_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL2gate)
let tv2 = ac21.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph1_pos_gate_mhz = $&fmhz"

* stage-2 common-mode loop, phase 1, sampling minus full scale
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.475
alter VINNS dc=0.725
alter VL2boot ac=1
alter VL2gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM2Aboot)/v(CM2Bboot)
let tvgate = -v(CM2Agate)/v(CM2Bgate)
alter VL2boot ac=0
alter VL2gate ac=0
alter IL2boot ac=1
alter IL2gate ac=1
ac dec 20 1 10g
alter IL2boot ac=0
alter IL2gate ac=0
* boot front end
let ina = i(VL2boot)
let tv2 = ac23.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph1_neg_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL2gate)
let tv2 = ac23.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph1_neg_gate_mhz = $&fmhz"

* stage-2 common-mode loop, phase 2
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.0
alter VHN dc=1.0
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL2boot ac=1
alter VL2gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM2Aboot)/v(CM2Bboot)
let tvgate = -v(CM2Agate)/v(CM2Bgate)
alter VL2boot ac=0
alter VL2gate ac=0
alter IL2boot ac=1
alter IL2gate ac=1
ac dec 20 1 10g
alter IL2boot ac=0
alter IL2gate ac=0
* boot front end
let ina = i(VL2boot)
let tv2 = ac25.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph2_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL2gate)
let tv2 = ac25.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph2_gate_mhz = $&fmhz"

* stage-2 common-mode loop, phase 2, plus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=0.75
alter VHN dc=1.25
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL2boot ac=1
alter VL2gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM2Aboot)/v(CM2Bboot)
let tvgate = -v(CM2Agate)/v(CM2Bgate)
alter VL2boot ac=0
alter VL2gate ac=0
alter IL2boot ac=1
alter IL2gate ac=1
ac dec 20 1 10g
alter IL2boot ac=0
alter IL2gate ac=0
* boot front end
let ina = i(VL2boot)
let tv2 = ac27.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph2_pos_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL2gate)
let tv2 = ac27.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph2_pos_gate_mhz = $&fmhz"

* stage-2 common-mode loop, phase 2, minus full scale
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
alter VHP dc=1.25
alter VHN dc=0.75
alter VINPS dc=0.6
alter VINNS dc=0.6
alter VL2boot ac=1
alter VL2gate ac=1
ac dec 20 1 10g
let tvboot = -v(CM2Aboot)/v(CM2Bboot)
let tvgate = -v(CM2Agate)/v(CM2Bgate)
alter VL2boot ac=0
alter VL2gate ac=0
alter IL2boot ac=1
alter IL2gate ac=1
ac dec 20 1 10g
alter IL2boot ac=0
alter IL2gate ac=0
* boot front end
let ina = i(VL2boot)
let tv2 = ac29.tvboot
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph2_neg_boot_mhz = $&fmhz"
* gate front end
let ina = i(VL2gate)
let tv2 = ac29.tvgate
let ti = ina/(1-ina)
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
echo "ugf_cm2_ph2_neg_gate_mhz = $&fmhz"
.endc
.end
