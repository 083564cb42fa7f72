Umaveld noise: stage frozen in phase 2, referred to the opamp input (written out by tools/loop_decks.py)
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
XO SPI SN OUTP OUTN VOCM VREF1 VBN P1 P1B CM1 CM1 CM2 CM2 VDD 0 ota
XS INP INN SP SN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD 0 scnet

* noise input, in series with the opamp's SP input
VNI SPI SP dc 0 ac 0

* DC hold of the floating summing nodes in phase 2. Equal resistors to the
* output and to VHP/VHN set the input at 0.8 V and OUTP - OUTN = VHN - VHP.
* They are noiseless because the stage has no such resistors. 1 Gohm keeps
* the error from the input pair's gate current near 1 mV, where 1 Tohm would
* move the summing nodes by volts.
RFP OUTP SP 1g noisy=0
RFN OUTN SN 1g noisy=0
RHP HP SP 1g noisy=0
RHN HN SN 1g noisy=0
VHP HP 0 1.0
VHN HN 0 1.0

* ADC sampler, closed in phase 2
XADC OUTP OUTN P2 AP AN adc_sampler

.control
noise v(OUTP,OUTN) VNI lin 2 1meg 1.01meg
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
