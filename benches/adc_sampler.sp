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
* The datasheet's gate, 24 um of NMOS in two fingers beside 34.5 um of PMOS in three, reads
* 709 ohm at 0.6 V at ss, 1.14 V, 0 C in the switch sweep, a track time constant near 0.75 ns on
* 1 pF. Copies of other sizes pass their own widths and junctions.
.subckt adc_sampler_tg OUTP OUTN CK CKB ADCP ADCN VDD
+ wn=24u ngn=2 adn=4.56p asn=8.16p pdn=24.76u psn=49.36u
+ wp=34.5u ngp=3 adp=8.28p asp=8.28p pdp=47.44u psp=47.44u
Xswpn OUTP CK ADCP 0 sg13_lv_nmos w={wn} l=0.13u ng={ngn} ad={adn} as={asn} pd={pdn} ps={psn}
Xswpp OUTP CKB ADCP VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={adp} as={asp} pd={pdp} ps={psp}
Xswnn OUTN CK ADCN 0 sg13_lv_nmos w={wn} l=0.13u ng={ngn} ad={adn} as={asn} pd={pdn} ps={psn}
Xswnp OUTN CKB ADCN VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={adp} as={asp} pd={pdp} ps={psp}

* 1 pF a side, with the same noiseless leaks
Xcadcp ADCP 0 cap_cmim w=25.8u l=25.8u
Xcadcn ADCN 0 cap_cmim w=25.8u l=25.8u
Rleakp OUTP ADCP 1G noisy=0
Rleakn OUTN ADCN 1G noisy=0
.ends adc_sampler_tg
