* Umaveld settling: full-scale steps at 20 MS/s into the ADC sampler
.include ../cells/ota.sp
.include ../cells/umaveld.sp
.include adc_sampler.sp
.param vdd=1.2

* Supply and references
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Ribias vdd ibias 1Meg
Vocm vocm_src 0 0.6
Rocm vocm_src vocm 100
Vicm vicm_src 0 0.8
Ricm vicm_src vicm 100
Ven en 0 {vdd}

* Clocks
* Four ordinary periods, then CK2 is held 300 ns twice with one phase 1 between.
* Edges are 100 ps and the 50% points sit 1 ns apart, so the held phases start at 225.05 ns and 551.05 ns.
Vck1 ck1_src 0 PWL(0 {vdd} 24n {vdd} 24.1n 0
+ 50n 0 50.1n {vdd} 74n {vdd} 74.1n 0
+ 100n 0 100.1n {vdd} 124n {vdd} 124.1n 0
+ 150n 0 150.1n {vdd} 174n {vdd} 174.1n 0
+ 200n 0 200.1n {vdd} 224n {vdd} 224.1n 0
+ 526n 0 526.1n {vdd} 550n {vdd} 550.1n 0)
Rck1 ck1_src ck1 50
Vck2 ck2_src 0 PWL(0 0 25n 0 25.1n {vdd} 49n {vdd} 49.1n 0
+ 75n 0 75.1n {vdd} 99n {vdd} 99.1n 0
+ 125n 0 125.1n {vdd} 149n {vdd} 149.1n 0
+ 175n 0 175.1n {vdd} 199n {vdd} 199.1n 0
+ 225n 0 225.1n {vdd} 525n {vdd} 525.1n 0
+ 551n 0 551.1n {vdd} 851n {vdd} 851.1n 0)
Rck2 ck2_src ck2 50

* Input, 0.6 V common mode
* Minus full scale through the warm-up, plus full scale for the first step, minus for the second.
* Each change falls inside a phase 2, while the input switches are open.
Vinp inp_src 0 PWL(0 0.475 185n 0.475 186n 0.725 400n 0.725 401n 0.475)
Vinn inn_src 0 PWL(0 0.725 185n 0.725 186n 0.475 400n 0.475 401n 0.725)
Rinp inp_src inp 200
Rinn inn_src inn 200

Xdut inp inn outp outn vocm vicm ibias ck1 ck2 en vdd 0 umaveld

* The phase generator's interlock is a latch. Without a first guess in phase 1 the operating point
* often fails and falls back to a transient one.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}

* ADC sampler
Xadc outp outn ck2 adcp adcn adc_sampler

* 20 ps steps resolve 0.1% of a 2 ns time constant
.tran 20p 856n 0 20p
.save v(ck2) v(outp) v(outn) v(vocm)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata settling.dat v(ck2) v(outp) v(outn) v(vocm)
.endc

.end
