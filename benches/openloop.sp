Umaveld openloop: ota with bias, phase-2 load, open-loop differential gain
.include ../cells/ota.sp
.include ../cells/bias.sp

* supply and references
VDD VDD 0 {vdd}
IB VDD IBIAS 20u
RIB VDD IBIAS 1meg
VOCMS OCMS 0 0.6
ROCM OCMS VOCM 100

XB IBIAS VBN VREF1 VDD 0 bias
XO SP SN OUTP OUTN VOCM VREF1 VBN 0 VDD VCMFB1 VCMFB1 VCMFB2 VCMFB2 DRVP DRVN VDD 0 ota

* 10 Mohm to VCMFB2 stands for the refresh of the driven sink gates, which float in phase 2
RDP DRVP VCMFB2 10meg
RDN DRVN VCMFB2 10meg

* DC hold: the inputs sit at 0.8 V and follow half the output difference,
* which closes the differential loop below 1 Hz only. A 1 Tohm path would
* not do here, because the gate current of the input pair is tens of pA.
EHP HP 0 vol='0.8+0.5*(v(OUTP)-v(OUTN))'
EHN HN 0 vol='0.8-0.5*(v(OUTP)-v(OUTN))'
RHP HP SP 10meg
RHN HN SN 10meg
VIP IP 0 dc 0 ac 0.5
VIN IN 0 dc 0 ac -0.5
CIP IP SP 1
CIN IN SN 1

* phase-2 load: ADC 1 pF, feedback network and switches 0.45 pF
XCAP OUTP 0 cap_cmim w=25.8u l=25.8u
XCAN OUTN 0 cap_cmim w=25.8u l=25.8u
XCFP OUTP 0 cap_cmim w=17.3u l=17.3u
XCFN OUTN 0 cap_cmim w=17.3u l=17.3u

.control
save OUTP OUTN DRVP DRVN VCMFB2 VOCM
op
let drive = vector(2)
let drive[0] = abs(v(DRVP) - v(VCMFB2))
let drive[1] = abs(v(DRVN) - v(VCMFB2))
let drv_offset_mv = 1e3*vecmax(drive)
echo "drv_offset_mv = $&drv_offset_mv"
let cm_static_mv = 1e3*abs((v(OUTP) + v(OUTN))/2 - v(VOCM))
echo "cm_static_mv = $&cm_static_mv"
ac dec 20 0.1 10g
let a = v(OUTP)-v(OUTN)
let adb = db(a)
let loop = 0.42*a
let ldb = db(loop)
let lph = 180/pi*cph(-loop)
let gain = -999
let fc = -1
let phc = 0
meas ac gain find adb at=1
meas ac fc when ldb=0
meas ac phc find lph at=fc
echo "gain_db = $&gain"
if (fc > 0)
  let ugf = fc/1e6
  let pm = 180 + phc
  let pm = pm - 360*floor((pm + 180)/360)
  echo "ugf_mhz = $&ugf"
  echo "pm_beta_deg = $&pm"
else
  echo "ugf_mhz = -1"
  echo "pm_beta_deg = -999"
end
.endc
.end
