* ADC sampler of the testbenches, one side a pair of ports
* The gate is driven to v(out) + VDD while CK is high, as the ADC's bootstrapped switch does.
* 8 um gives at most 120 ohm from 0.35 to 0.85 V at ss, 1.14 V, 0 to 100 C.
.subckt adc_sampler OUTP OUTN CK ADCP ADCN
Bgp gatep 0 V = v(CK) * (1 + v(OUTP) / {vdd})
Bgn gaten 0 V = v(CK) * (1 + v(OUTN) / {vdd})
Xswp OUTP gatep ADCP 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xswn OUTN gaten ADCN 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* 1 pF a side
Xcadcp ADCP 0 cap_cmim w=25.8u l=25.8u
Xcadcn ADCN 0 cap_cmim w=25.8u l=25.8u

* The held capacitors leak to the outputs through 1 Gohm, so that the operating point finds a DC path.
* That droops a held sample by microvolts. The leaks are noiseless, since the ADC has no such resistors.
Rleakp OUTP ADCP 1G noisy=0
Rleakn OUTN ADCN 1G noisy=0
.ends adc_sampler

* The ADC front end as a plain kit transmission gate, NMOS gate on CK and PMOS gate on CKB
* 192 um of NMOS beside 276 um of PMOS gives 94 ohm at 0.6 V at ss, 1.14 V, 0 C, as the
* bootstrapped switch does, with equal conductance in the two halves there.
.subckt adc_sampler_tg OUTP OUTN CK CKB ADCP ADCN VDD
Xswpn OUTP CK ADCP 0 sg13_lv_nmos w=192u l=0.13u ng=16 ad=36.48p as=40.08p pd=198.1u ps=222.7u
Xswpp OUTP CKB ADCP VDD sg13_lv_pmos w=276u l=0.13u ng=24 ad=52.44p as=55.89p pd=285.1u ps=308.7u
Xswnn OUTN CK ADCN 0 sg13_lv_nmos w=192u l=0.13u ng=16 ad=36.48p as=40.08p pd=198.1u ps=222.7u
Xswnp OUTN CKB ADCN VDD sg13_lv_pmos w=276u l=0.13u ng=24 ad=52.44p as=55.89p pd=285.1u ps=308.7u

* 1 pF a side, with the same noiseless leaks
Xcadcp ADCP 0 cap_cmim w=25.8u l=25.8u
Xcadcn ADCN 0 cap_cmim w=25.8u l=25.8u
Rleakp OUTP ADCP 1G noisy=0
Rleakn OUTN ADCN 1G noisy=0
.ends adc_sampler_tg
