* Umaveld gate sweep: one full-scale step into five transmission gates from 94 to 1500 ohm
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

* Stage into the 94 ohm gate, 192 um of NMOS in 16 fingers beside 276 um of PMOS in 24 (89 ohm in the sweep)
Ibias1 vdd ibias_g94 20u
Ribias1 vdd ibias_g94 1Meg
Rocm1 vocm_src vocm_g94 100
Ricm1 vicm_src vicm_g94 100
Rck11 ck1_src ck1_g94 50
Rck21 ck2_src ck2_g94 50
Rinp1 inp_src inp_g94 200
Rinn1 inn_src inn_g94 200
Xg94 inp_g94 inn_g94 outp_g94 outn_g94 vocm_g94 vicm_g94 ibias_g94 ck1_g94 ck2_g94 en vdd 0 umaveld
Rckadc1 ck2_src ck2_adc_g94 50
Rckbadc1 ck2b_src ck2b_adc_g94 50
Xadc_g94 outp_g94 outn_g94 ck2_adc_g94 ck2b_adc_g94 adcp_g94 adcn_g94 vdd adc_sampler_tg
+ wn=192u ngn=16 adn=36.48p asn=40.08p pdn=198.08u psn=222.68u
+ wp=276u ngp=24 adp=52.44p asp=55.89p pdp=285.12u psp=308.72u

* Stage into the 188 ohm gate, half the 94 ohm gate in half its fingers (177 ohm in the sweep)
Ibias2 vdd ibias_g188 20u
Ribias2 vdd ibias_g188 1Meg
Rocm2 vocm_src vocm_g188 100
Ricm2 vicm_src vicm_g188 100
Rck12 ck1_src ck1_g188 50
Rck22 ck2_src ck2_g188 50
Rinp2 inp_src inp_g188 200
Rinn2 inn_src inn_g188 200
Xg188 inp_g188 inn_g188 outp_g188 outn_g188 vocm_g188 vicm_g188 ibias_g188 ck1_g188 ck2_g188 en vdd 0 umaveld
Rckadc2 ck2_src ck2_adc_g188 50
Rckbadc2 ck2b_src ck2b_adc_g188 50
Xadc_g188 outp_g188 outn_g188 ck2_adc_g188 ck2b_adc_g188 adcp_g188 adcn_g188 vdd adc_sampler_tg
+ wn=96u ngn=8 adn=18.24p asn=21.84p pdn=99.04u psn=123.64u
+ wp=138u ngp=12 adp=26.22p asp=29.67p pdp=142.56u psp=166.16u

* Stage into the 376 ohm gate (355 ohm in the sweep)
Ibias3 vdd ibias_g376 20u
Ribias3 vdd ibias_g376 1Meg
Rocm3 vocm_src vocm_g376 100
Ricm3 vicm_src vicm_g376 100
Rck13 ck1_src ck1_g376 50
Rck23 ck2_src ck2_g376 50
Rinp3 inp_src inp_g376 200
Rinn3 inn_src inn_g376 200
Xg376 inp_g376 inn_g376 outp_g376 outn_g376 vocm_g376 vicm_g376 ibias_g376 ck1_g376 ck2_g376 en vdd 0 umaveld
Rckadc3 ck2_src ck2_adc_g376 50
Rckbadc3 ck2b_src ck2b_adc_g376 50
Xadc_g376 outp_g376 outn_g376 ck2_adc_g376 ck2b_adc_g376 adcp_g376 adcn_g376 vdd adc_sampler_tg
+ wn=48u ngn=4 adn=9.12p asn=12.72p pdn=49.52u psn=74.12u
+ wp=69u ngp=6 adp=13.11p asp=16.56p pdp=71.28u psp=94.88u

* Stage into the datasheet's 750 ohm gate (709 ohm in the sweep)
Ibias4 vdd ibias_g750 20u
Ribias4 vdd ibias_g750 1Meg
Rocm4 vocm_src vocm_g750 100
Ricm4 vicm_src vicm_g750 100
Rck14 ck1_src ck1_g750 50
Rck24 ck2_src ck2_g750 50
Rinp4 inp_src inp_g750 200
Rinn4 inn_src inn_g750 200
Xg750 inp_g750 inn_g750 outp_g750 outn_g750 vocm_g750 vicm_g750 ibias_g750 ck1_g750 ck2_g750 en vdd 0 umaveld
Rckadc4 ck2_src ck2_adc_g750 50
Rckbadc4 ck2b_src ck2b_adc_g750 50
Xadc_g750 outp_g750 outn_g750 ck2_adc_g750 ck2b_adc_g750 adcp_g750 adcn_g750 vdd adc_sampler_tg
+ wn=24u ngn=2 adn=4.56p asn=8.16p pdn=24.76u psn=49.36u
+ wp=34.5u ngp=3 adp=8.28p asp=8.28p pdp=47.44u psp=47.44u

* Stage into the 1500 ohm gate, 12 um of NMOS in one finger beside 17.25 um of PMOS in two (1417 ohm in the sweep)
Ibias5 vdd ibias_g1500 20u
Ribias5 vdd ibias_g1500 1Meg
Rocm5 vocm_src vocm_g1500 100
Ricm5 vicm_src vicm_g1500 100
Rck15 ck1_src ck1_g1500 50
Rck25 ck2_src ck2_g1500 50
Rinp5 inp_src inp_g1500 200
Rinn5 inn_src inn_g1500 200
Xg1500 inp_g1500 inn_g1500 outp_g1500 outn_g1500 vocm_g1500 vicm_g1500 ibias_g1500 ck1_g1500 ck2_g1500 en vdd 0 umaveld
Rckadc5 ck2_src ck2_adc_g1500 50
Rckbadc5 ck2b_src ck2b_adc_g1500 50
Xadc_g1500 outp_g1500 outn_g1500 ck2_adc_g1500 ck2b_adc_g1500 adcp_g1500 adcn_g1500 vdd adc_sampler_tg
+ wn=12u ngn=1 adn=4.08p asn=4.08p pdn=24.68u psn=24.68u
+ wp=17.25u ngp=2 adp=3.2775p asp=5.865p pdp=18.01u psp=35.86u

* The phase generator's interlock is a latch, so the operating point gets a first guess in phase 1.
.nodeset v(xg94.p1)={vdd} v(xg94.p1b)=0 v(xg94.p1d)={vdd} v(xg94.p1db)=0 v(xg94.p2)=0 v(xg94.p2b)={vdd}
.nodeset v(xg188.p1)={vdd} v(xg188.p1b)=0 v(xg188.p1d)={vdd} v(xg188.p1db)=0 v(xg188.p2)=0 v(xg188.p2b)={vdd}
.nodeset v(xg376.p1)={vdd} v(xg376.p1b)=0 v(xg376.p1d)={vdd} v(xg376.p1db)=0 v(xg376.p2)=0 v(xg376.p2b)={vdd}
.nodeset v(xg750.p1)={vdd} v(xg750.p1b)=0 v(xg750.p1d)={vdd} v(xg750.p1db)=0 v(xg750.p2)=0 v(xg750.p2b)={vdd}
.nodeset v(xg1500.p1)={vdd} v(xg1500.p1b)=0 v(xg1500.p1d)={vdd} v(xg1500.p1db)=0 v(xg1500.p2)=0 v(xg1500.p2b)={vdd}

* Hold register full, as in a stage that has been running
.ic v(xg94.xphase.xhold0.net4)={vdd} v(xg94.xphase.xhold0.net6)=0 v(xg94.xphase.xhold0.net5)={vdd} v(xg94.xphase.xhold1.net4)={vdd} v(xg94.xphase.xhold1.net6)=0 v(xg94.xphase.xhold1.net5)={vdd} v(xg94.xphase.xhold2.net4)={vdd} v(xg94.xphase.xhold2.net6)=0 v(xg94.xphase.xhold2.net5)={vdd} v(xg94.xphase.xhold3.net4)={vdd} v(xg94.xphase.xhold3.net6)=0 v(xg94.xphase.xhold3.net5)={vdd}
.ic v(xg188.xphase.xhold0.net4)={vdd} v(xg188.xphase.xhold0.net6)=0 v(xg188.xphase.xhold0.net5)={vdd} v(xg188.xphase.xhold1.net4)={vdd} v(xg188.xphase.xhold1.net6)=0 v(xg188.xphase.xhold1.net5)={vdd} v(xg188.xphase.xhold2.net4)={vdd} v(xg188.xphase.xhold2.net6)=0 v(xg188.xphase.xhold2.net5)={vdd} v(xg188.xphase.xhold3.net4)={vdd} v(xg188.xphase.xhold3.net6)=0 v(xg188.xphase.xhold3.net5)={vdd}
.ic v(xg376.xphase.xhold0.net4)={vdd} v(xg376.xphase.xhold0.net6)=0 v(xg376.xphase.xhold0.net5)={vdd} v(xg376.xphase.xhold1.net4)={vdd} v(xg376.xphase.xhold1.net6)=0 v(xg376.xphase.xhold1.net5)={vdd} v(xg376.xphase.xhold2.net4)={vdd} v(xg376.xphase.xhold2.net6)=0 v(xg376.xphase.xhold2.net5)={vdd} v(xg376.xphase.xhold3.net4)={vdd} v(xg376.xphase.xhold3.net6)=0 v(xg376.xphase.xhold3.net5)={vdd}
.ic v(xg750.xphase.xhold0.net4)={vdd} v(xg750.xphase.xhold0.net6)=0 v(xg750.xphase.xhold0.net5)={vdd} v(xg750.xphase.xhold1.net4)={vdd} v(xg750.xphase.xhold1.net6)=0 v(xg750.xphase.xhold1.net5)={vdd} v(xg750.xphase.xhold2.net4)={vdd} v(xg750.xphase.xhold2.net6)=0 v(xg750.xphase.xhold2.net5)={vdd} v(xg750.xphase.xhold3.net4)={vdd} v(xg750.xphase.xhold3.net6)=0 v(xg750.xphase.xhold3.net5)={vdd}
.ic v(xg1500.xphase.xhold0.net4)={vdd} v(xg1500.xphase.xhold0.net6)=0 v(xg1500.xphase.xhold0.net5)={vdd} v(xg1500.xphase.xhold1.net4)={vdd} v(xg1500.xphase.xhold1.net6)=0 v(xg1500.xphase.xhold1.net5)={vdd} v(xg1500.xphase.xhold2.net4)={vdd} v(xg1500.xphase.xhold2.net6)=0 v(xg1500.xphase.xhold2.net5)={vdd} v(xg1500.xphase.xhold3.net4)={vdd} v(xg1500.xphase.xhold3.net6)=0 v(xg1500.xphase.xhold3.net5)={vdd}

.tran 50p 187n 0 50p
.save v(vocm_src)
.save v(ck2_g94) v(outp_g94) v(outn_g94) v(adcp_g94) v(adcn_g94) v(xg94.xota.xamp_fp) v(xg94.xota.xamp_fn)
.save v(ck2_g188) v(outp_g188) v(outn_g188) v(adcp_g188) v(adcn_g188) v(xg188.xota.xamp_fp) v(xg188.xota.xamp_fn)
.save v(ck2_g376) v(outp_g376) v(outn_g376) v(adcp_g376) v(adcn_g376) v(xg376.xota.xamp_fp) v(xg376.xota.xamp_fn)
.save v(ck2_g750) v(outp_g750) v(outn_g750) v(adcp_g750) v(adcn_g750) v(xg750.xota.xamp_fp) v(xg750.xota.xamp_fn)
.save v(ck2_g1500) v(outp_g1500) v(outn_g1500) v(adcp_g1500) v(adcn_g1500) v(xg1500.xota.xamp_fp) v(xg1500.xota.xamp_fn)

* Columns named as the settling measure reads them
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let ref_g94 = v(vocm_src)
let ref_g188 = v(vocm_src)
let ref_g376 = v(vocm_src)
let ref_g750 = v(vocm_src)
let ref_g1500 = v(vocm_src)
let fp_g94 = v(xg94.xota.xamp_fp)
let fn_g94 = v(xg94.xota.xamp_fn)
let fp_g188 = v(xg188.xota.xamp_fp)
let fn_g188 = v(xg188.xota.xamp_fn)
let fp_g376 = v(xg376.xota.xamp_fp)
let fn_g376 = v(xg376.xota.xamp_fn)
let fp_g750 = v(xg750.xota.xamp_fp)
let fn_g750 = v(xg750.xota.xamp_fn)
let fp_g1500 = v(xg1500.xota.xamp_fp)
let fn_g1500 = v(xg1500.xota.xamp_fn)
wrdata gatesweep.dat v(ck2_g94) v(outp_g94) v(outn_g94) ref_g94 v(adcp_g94) v(adcn_g94) fp_g94 fn_g94
+ v(ck2_g188) v(outp_g188) v(outn_g188) ref_g188 v(adcp_g188) v(adcn_g188) fp_g188 fn_g188
+ v(ck2_g376) v(outp_g376) v(outn_g376) ref_g376 v(adcp_g376) v(adcn_g376) fp_g376 fn_g376
+ v(ck2_g750) v(outp_g750) v(outn_g750) ref_g750 v(adcp_g750) v(adcn_g750) fp_g750 fn_g750
+ v(ck2_g1500) v(outp_g1500) v(outn_g1500) ref_g1500 v(adcp_g1500) v(adcn_g1500) fp_g1500 fn_g1500
.endc

.end
