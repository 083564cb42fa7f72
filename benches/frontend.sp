* Umaveld frontend: one full-scale step into transmission gates larger than the datasheet's
.include ../cells/ota.sp
.include ../cells/umaveld.sp
.include adc_sampler.sp
.param vdd=1.2

* Supply and references
Vdd vdd 0 {vdd}
Vocm vocm_src 0 0.6
Vicm vicm_src 0 0.8
Ven en 0 {vdd}

* Clocks at the stage's smallest gap, 100 ps edges
* One ordinary period, then CK2 is held 110 ns from 75.05 ns (50% points).
Vck1 ck1_src 0 PWL(0 {vdd} 24.8n {vdd} 24.9n 0
+ 49.2n 0 49.3n {vdd} 74.8n {vdd} 74.9n 0
+ 185.2n 0 185.3n {vdd})
Vck2 ck2_src 0 PWL(0 0 25n 0 25.1n {vdd} 49n {vdd} 49.1n 0
+ 75n 0 75.1n {vdd} 185n {vdd} 185.1n 0)
Vck2b ck2b_src 0 PWL(0 {vdd} 25n {vdd} 25.1n 0 49n 0 49.1n {vdd}
+ 75n {vdd} 75.1n 0 185n 0 185.1n {vdd})

* Input at 0.6 V common mode
* Minus full scale through the warm-up, so the ADC capacitors come back at minus full scale, then
* plus full scale from inside the first phase 2, while the input switches are open.
Vinp inp_src 0 PWL(0 0.475 35n 0.475 36n 0.725)
Vinn inn_src 0 PWL(0 0.725 35n 0.725 36n 0.475)

* Stage into a 376 ohm gate, half the width of the 94 ohm gate in the same fingers (355 ohm in the sweep)
Ibias1 vdd ibias_g376 20u
Ribias1 vdd ibias_g376 1Meg
Rocm1 vocm_src vocm_g376 100
Ricm1 vicm_src vicm_g376 100
Rck11 ck1_src ck1_g376 50
Rck21 ck2_src ck2_g376 50
Rinp1 inp_src inp_g376 200
Rinn1 inn_src inn_g376 200
Xg376 inp_g376 inn_g376 outp_g376 outn_g376 vocm_g376 vicm_g376 ibias_g376 ck1_g376 ck2_g376 en vdd 0 umaveld
Rckadc1 ck2_src ck2_adc376 50
Rckbadc1 ck2b_src ck2b_adc376 50
Xadc376 outp_g376 outn_g376 ck2_adc376 ck2b_adc376 adcp_g376 adcn_g376 vdd adc_sampler_tg
+ wn=48u ngn=4 adn=9.12p asn=12.72p pdn=49.52u psn=74.12u
+ wp=69u ngp=6 adp=13.11p asp=16.56p pdp=71.28u psp=94.88u

* Stage into a 94 ohm gate (89 ohm in the sweep)
Ibias2 vdd ibias_g94 20u
Ribias2 vdd ibias_g94 1Meg
Rocm2 vocm_src vocm_g94 100
Ricm2 vicm_src vicm_g94 100
Rck12 ck1_src ck1_g94 50
Rck22 ck2_src ck2_g94 50
Rinp2 inp_src inp_g94 200
Rinn2 inn_src inn_g94 200
Xg94 inp_g94 inn_g94 outp_g94 outn_g94 vocm_g94 vicm_g94 ibias_g94 ck1_g94 ck2_g94 en vdd 0 umaveld
Rckadc2 ck2_src ck2_adc94 50
Rckbadc2 ck2b_src ck2b_adc94 50
Xadc94 outp_g94 outn_g94 ck2_adc94 ck2b_adc94 adcp_g94 adcn_g94 vdd adc_sampler_tg
+ wn=192u ngn=16 adn=36.48p asn=40.08p pdn=198.08u psn=222.68u
+ wp=276u ngp=24 adp=52.44p asp=55.89p pdp=285.12u psp=308.72u

* The phase generator's interlock is a latch, so the operating point gets a first guess in phase 1.
.nodeset v(xg376.p1)={vdd} v(xg376.p1b)=0 v(xg376.p1d)={vdd} v(xg376.p1db)=0 v(xg376.p2)=0 v(xg376.p2b)={vdd}
.nodeset v(xg94.p1)={vdd} v(xg94.p1b)=0 v(xg94.p1d)={vdd} v(xg94.p1db)=0 v(xg94.p2)=0 v(xg94.p2b)={vdd}

* Hold register full, as in a stage that has been running
.ic v(xg376.xphase.xhold0.net4)={vdd} v(xg376.xphase.xhold0.net6)=0 v(xg376.xphase.xhold0.net5)={vdd} v(xg376.xphase.xhold1.net4)={vdd} v(xg376.xphase.xhold1.net6)=0 v(xg376.xphase.xhold1.net5)={vdd} v(xg376.xphase.xhold2.net4)={vdd} v(xg376.xphase.xhold2.net6)=0 v(xg376.xphase.xhold2.net5)={vdd} v(xg376.xphase.xhold3.net4)={vdd} v(xg376.xphase.xhold3.net6)=0 v(xg376.xphase.xhold3.net5)={vdd}
.ic v(xg94.xphase.xhold0.net4)={vdd} v(xg94.xphase.xhold0.net6)=0 v(xg94.xphase.xhold0.net5)={vdd} v(xg94.xphase.xhold1.net4)={vdd} v(xg94.xphase.xhold1.net6)=0 v(xg94.xphase.xhold1.net5)={vdd} v(xg94.xphase.xhold2.net4)={vdd} v(xg94.xphase.xhold2.net6)=0 v(xg94.xphase.xhold2.net5)={vdd} v(xg94.xphase.xhold3.net4)={vdd} v(xg94.xphase.xhold3.net6)=0 v(xg94.xphase.xhold3.net5)={vdd}

* Steps are capped at 200 ps. Against 50 ps the figures at ff_cold moved by under 0.2 mV, in
* about half the time, since the edges set the steps where the common mode moves.
* KLU, as in the settling bench
.options klu
.tran 50p 187n 0 200p
.save v(vocm_src)
.save v(ck2_g376) v(outp_g376) v(outn_g376) v(adcp_g376) v(adcn_g376) v(xg376.xota.xamp_fp) v(xg376.xota.xamp_fn)
.save v(ck2_g94) v(outp_g94) v(outn_g94) v(adcp_g94) v(adcn_g94) v(xg94.xota.xamp_fp) v(xg94.xota.xamp_fn)

* Columns named as the settling measure reads them, the common mode against the VOCM source
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let ref_g376 = v(vocm_src)
let ref_g94 = v(vocm_src)
let fp_g376 = v(xg376.xota.xamp_fp)
let fn_g376 = v(xg376.xota.xamp_fn)
let fp_g94 = v(xg94.xota.xamp_fp)
let fn_g94 = v(xg94.xota.xamp_fn)
wrdata frontend.dat v(ck2_g376) v(outp_g376) v(outn_g376) ref_g376 v(adcp_g376) v(adcn_g376) fp_g376 fn_g376 v(ck2_g94) v(outp_g94) v(outn_g94) ref_g94 v(adcp_g94) v(adcn_g94) fp_g94 fn_g94
.endc

.end
