Umaveld noise: stage frozen in phase 2, referred to the opamp input (written out by tools/loop_decks.py)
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
XOboot SPIboot SNboot OUTPboot OUTNboot VOCMboot VREF1boot VBNboot P1 P1B CM1boot CM1boot CM2boot CM2boot DRVPboot DRVNboot VDD 0 ota
XSboot INPboot INNboot SPboot SNboot OUTPboot OUTNboot VICMboot P1 P1B P1D P1DB P2 P2B VDD 0 scnet

* The driven sink gates float in a frozen phase 2. 10 Mohm to VCMFB2 stands for their refresh in
* phase 1 and sets their DC level, and is an open circuit at every frequency of the loops.
RDPboot DRVPboot CM2boot 10meg noisy=0
RDNboot DRVNboot CM2boot 10meg noisy=0

* noise input, in series with the opamp's SP input
VNIboot SPIboot SPboot dc 0 ac 0

* DC hold of the floating summing nodes in phase 2. Equal resistors to the
* output and to VHP/VHN set the input at 0.8 V and OUTP - OUTN = VHN - VHP.
* They are noiseless because the stage has no such resistors. 1 Gohm keeps
* the error from the input pair's gate current near 1 mV, where 1 Tohm would
* move the summing nodes by volts.
RFPboot OUTPboot SPboot 1g noisy=0
RFNboot OUTNboot SNboot 1g noisy=0
RHPboot HP SPboot 1g noisy=0
RHNboot HN SNboot 1g noisy=0
XADCboot OUTPboot OUTNboot P2 APboot ANboot adc_sampler

.control
op
let drive = vector(2)
let drive[0] = abs(v(DRVPboot) - v(CM2boot))
let drive[1] = abs(v(DRVNboot) - v(CM2boot))
let drv_offset_mv = 1e3*vecmax(drive)
echo "drv_offset_mv = $&drv_offset_mv"
noise v(OUTPboot,OUTNboot) VNIboot lin 2 1meg 1.01meg
setplot noise1
let vnin = inoise_spectrum[0]
if (vnin > 0)
  let vn_nv = vnin*1e9
  echo "vn_nv = $&vn_nv"
else
  echo "no input noise found at 1 MHz; vn_nv not printed"
end
.endc
.end
