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
