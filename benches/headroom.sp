Umaveld headroom: VDS - VDSAT of every current source and cascode of the ota and bias, frozen in phase 2
.include ../cells/ota.sp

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

* DC hold, as in the open-loop bench. The inputs sit at 0.8 V and the outputs
* part by v(SWING), which is 0 for the balanced point and 0.5 V for full scale.
VSWING SWING 0 0
EHP HP 0 vol='0.8+0.5*(v(OUTP)-v(OUTN)-v(SWING))'
EHN HN 0 vol='0.8-0.5*(v(OUTP)-v(OUTN)-v(SWING))'
RHP HP SP 10meg
RHN HN SN 10meg

.control
op

* headroom of each device in mV, PSP's vdss taken as VDSAT
let margins = vector(37)

* bias replica
let margin = 1e3*(@n.xb.xmn1.nsg13_lv_nmos[vds] - @n.xb.xmn1.nsg13_lv_nmos[vdss])
echo "bias_mn1_mv = $&margin"
let margins[0] = margin

* opamp tail and input pair
let margin = 1e3*(@n.xo.xamp.xm0.nsg13_lv_nmos[vds] - @n.xo.xamp.xm0.nsg13_lv_nmos[vdss])
echo "opamp_m0_mv = $&margin"
let margins[1] = margin
let margin = 1e3*(@n.xo.xamp.xm0c.nsg13_lv_nmos[vds] - @n.xo.xamp.xm0c.nsg13_lv_nmos[vdss])
echo "opamp_m0c_mv = $&margin"
let margins[2] = margin
let margin = 1e3*(@n.xo.xamp.xm1a.nsg13_lv_nmos[vds] - @n.xo.xamp.xm1a.nsg13_lv_nmos[vdss])
echo "opamp_m1_mv = $&margin"
let margins[3] = margin
let margin = 1e3*(@n.xo.xamp.xm2a.nsg13_lv_nmos[vds] - @n.xo.xamp.xm2a.nsg13_lv_nmos[vdss])
echo "opamp_m2_mv = $&margin"
let margins[4] = margin

* folding sources and cascodes
let margin = 1e3*(@n.xo.xamp.xm3.nsg13_lv_pmos[vds] - @n.xo.xamp.xm3.nsg13_lv_pmos[vdss])
echo "opamp_m3_mv = $&margin"
let margins[5] = margin
let margin = 1e3*(@n.xo.xamp.xm4.nsg13_lv_pmos[vds] - @n.xo.xamp.xm4.nsg13_lv_pmos[vdss])
echo "opamp_m4_mv = $&margin"
let margins[6] = margin
let margin = 1e3*(@n.xo.xamp.xm5.nsg13_lv_pmos[vds] - @n.xo.xamp.xm5.nsg13_lv_pmos[vdss])
echo "opamp_m5_mv = $&margin"
let margins[7] = margin
let margin = 1e3*(@n.xo.xamp.xm6.nsg13_lv_pmos[vds] - @n.xo.xamp.xm6.nsg13_lv_pmos[vdss])
echo "opamp_m6_mv = $&margin"
let margins[8] = margin

* sinks and cascodes
let margin = 1e3*(@n.xo.xamp.xm9.nsg13_lv_nmos[vds] - @n.xo.xamp.xm9.nsg13_lv_nmos[vdss])
echo "opamp_m9_mv = $&margin"
let margins[9] = margin
let margin = 1e3*(@n.xo.xamp.xm10.nsg13_lv_nmos[vds] - @n.xo.xamp.xm10.nsg13_lv_nmos[vdss])
echo "opamp_m10_mv = $&margin"
let margins[10] = margin
let margin = 1e3*(@n.xo.xamp.xm15.nsg13_lv_nmos[vds] - @n.xo.xamp.xm15.nsg13_lv_nmos[vdss])
echo "opamp_m15_mv = $&margin"
let margins[11] = margin
let margin = 1e3*(@n.xo.xamp.xm16.nsg13_lv_nmos[vds] - @n.xo.xamp.xm16.nsg13_lv_nmos[vdss])
echo "opamp_m16_mv = $&margin"
let margins[12] = margin

* cascode bias legs
let margin = 1e3*(@n.xo.xamp.xm7.nsg13_lv_nmos[vds] - @n.xo.xamp.xm7.nsg13_lv_nmos[vdss])
echo "opamp_m7_mv = $&margin"
let margins[13] = margin
let margin = 1e3*(@n.xo.xamp.xm17.nsg13_lv_pmos[vds] - @n.xo.xamp.xm17.nsg13_lv_pmos[vdss])
echo "opamp_m17_mv = $&margin"
let margins[14] = margin
let margin = 1e3*(@n.xo.xamp.xm19.nsg13_lv_pmos[vds] - @n.xo.xamp.xm19.nsg13_lv_pmos[vdss])
echo "opamp_m19_mv = $&margin"
let margins[15] = margin

* second stage, balanced
let margin = 1e3*(@n.xo.xamp.xm11.nsg13_lv_pmos[vds] - @n.xo.xamp.xm11.nsg13_lv_pmos[vdss])
echo "opamp_m11_mv = $&margin"
let margins[16] = margin
let margin = 1e3*(@n.xo.xamp.xm12f.nsg13_lv_nmos[vds] - @n.xo.xamp.xm12f.nsg13_lv_nmos[vdss])
echo "opamp_m12f_mv = $&margin"
let margins[17] = margin
let margin = 1e3*(@n.xo.xamp.xm12d.nsg13_lv_nmos[vds] - @n.xo.xamp.xm12d.nsg13_lv_nmos[vdss])
echo "opamp_m12d_mv = $&margin"
let margins[36] = margin

* cmfb1 pairs and tails
let margin = 1e3*(@n.xo.xcm1.xmta.nsg13_lv_nmos[vds] - @n.xo.xcm1.xmta.nsg13_lv_nmos[vdss])
echo "cmfb1_mta_mv = $&margin"
let margins[18] = margin
let margin = 1e3*(@n.xo.xcm1.xmtb.nsg13_lv_nmos[vds] - @n.xo.xcm1.xmtb.nsg13_lv_nmos[vdss])
echo "cmfb1_mtb_mv = $&margin"
let margins[19] = margin
let margin = 1e3*(@n.xo.xcm1.xma1.nsg13_lv_nmos[vds] - @n.xo.xcm1.xma1.nsg13_lv_nmos[vdss])
echo "cmfb1_ma1_mv = $&margin"
let margins[20] = margin
let margin = 1e3*(@n.xo.xcm1.xma2.nsg13_lv_nmos[vds] - @n.xo.xcm1.xma2.nsg13_lv_nmos[vdss])
echo "cmfb1_ma2_mv = $&margin"
let margins[21] = margin

* cmfb1 mirror of the O1 side
let margin = 1e3*(@n.xo.xcm1.xmx.nsg13_lv_pmos[vds] - @n.xo.xcm1.xmx.nsg13_lv_pmos[vdss])
echo "cmfb1_mx_mv = $&margin"
let margins[22] = margin
let margin = 1e3*(@n.xo.xcm1.xmxc.nsg13_lv_pmos[vds] - @n.xo.xcm1.xmxc.nsg13_lv_pmos[vdss])
echo "cmfb1_mxc_mv = $&margin"
let margins[23] = margin
let margin = 1e3*(@n.xo.xcm1.xmy.nsg13_lv_pmos[vds] - @n.xo.xcm1.xmy.nsg13_lv_pmos[vdss])
echo "cmfb1_my_mv = $&margin"
let margins[24] = margin
let margin = 1e3*(@n.xo.xcm1.xmyc.nsg13_lv_pmos[vds] - @n.xo.xcm1.xmyc.nsg13_lv_pmos[vdss])
echo "cmfb1_myc_mv = $&margin"
let margins[25] = margin

* cmfb1 fixed current, replica and bias
let margin = 1e3*(@n.xo.xcm1.xmtf.nsg13_lv_nmos[vds] - @n.xo.xcm1.xmtf.nsg13_lv_nmos[vdss])
echo "cmfb1_mtf_mv = $&margin"
let margins[26] = margin
let margin = 1e3*(@n.xo.xcm1.xmfc.nsg13_lv_nmos[vds] - @n.xo.xcm1.xmfc.nsg13_lv_nmos[vdss])
echo "cmfb1_mfc_mv = $&margin"
let margins[27] = margin
let margin = 1e3*(@n.xo.xcm1.xmd.nsg13_lv_pmos[vds] - @n.xo.xcm1.xmd.nsg13_lv_pmos[vdss])
echo "cmfb1_md_mv = $&margin"
let margins[28] = margin
let margin = 1e3*(@n.xo.xcm1.xmdc.nsg13_lv_pmos[vds] - @n.xo.xcm1.xmdc.nsg13_lv_pmos[vdss])
echo "cmfb1_mdc_mv = $&margin"
let margins[29] = margin
let margin = 1e3*(@n.xo.xcm1.xmpn.nsg13_lv_nmos[vds] - @n.xo.xcm1.xmpn.nsg13_lv_nmos[vdss])
echo "cmfb1_mpn_mv = $&margin"
let margins[30] = margin
let margin = 1e3*(@n.xo.xcm1.xmpq.nsg13_lv_pmos[vds] - @n.xo.xcm1.xmpq.nsg13_lv_pmos[vdss])
echo "cmfb1_mpq_mv = $&margin"
let margins[31] = margin

* cmfb2 pair, tail and the mirror into its replica diode
let margin = 1e3*(@n.xo.xcm2.xmt.nsg13_lv_nmos[vds] - @n.xo.xcm2.xmt.nsg13_lv_nmos[vdss])
echo "cmfb2_mt_mv = $&margin"
let margins[32] = margin
let margin = 1e3*(@n.xo.xcm2.xmc1.nsg13_lv_nmos[vds] - @n.xo.xcm2.xmc1.nsg13_lv_nmos[vdss])
echo "cmfb2_mc1_mv = $&margin"
let margins[33] = margin
let margin = 1e3*(@n.xo.xcm2.xmc2.nsg13_lv_nmos[vds] - @n.xo.xcm2.xmc2.nsg13_lv_nmos[vdss])
echo "cmfb2_mc2_mv = $&margin"
let margins[34] = margin
let margin = 1e3*(@n.xo.xcm2.xmm.nsg13_lv_pmos[vds] - @n.xo.xcm2.xmm.nsg13_lv_pmos[vdss])
echo "cmfb2_mm_mv = $&margin"
let margins[35] = margin

let least = vecmin(margins)
echo "least_mv = $&least"

* currents and common modes at the balanced point
let tail = 1e6*@n.xo.xamp.xm0.nsg13_lv_nmos[ids]
let fold = 1e6*min(@n.xo.xamp.xm3.nsg13_lv_pmos[ids], @n.xo.xamp.xm4.nsg13_lv_pmos[ids])
let fold_ratio = fold/tail
let second = 1e6*@n.xo.xamp.xm11.nsg13_lv_pmos[ids]
let cm1 = 1e3*((v(xo.o1p) + v(xo.o1n))/2 - v(VREF1))
let cm2 = 1e3*((v(OUTP) + v(OUTN))/2 - v(VOCM))
let supply = -1e3*i(VDD)*@VDD[dc]
echo "tail_ua = $&tail"
echo "fold_ua = $&fold"
echo "fold_ratio = $&fold_ratio"
echo "second_ua = $&second"
echo "cm1_mv = $&cm1"
echo "cm_static_mv = $&cm2"
echo "ota_power_mw = $&supply"

* power of each block in mW, from the devices whose source is on VDD; the bias includes its 20 uA input
let vsup = @VDD[dc]
let opamp_mw = 1e3*vsup*abs(@n.xo.xamp.xm3.nsg13_lv_pmos[ids] + @n.xo.xamp.xm4.nsg13_lv_pmos[ids] + @n.xo.xamp.xm8.nsg13_lv_pmos[ids] + @n.xo.xamp.xm17.nsg13_lv_pmos[ids] + @n.xo.xamp.xm19.nsg13_lv_pmos[ids])
let second_mw = 1e3*vsup*abs(@n.xo.xamp.xm11.nsg13_lv_pmos[ids] + @n.xo.xamp.xm13.nsg13_lv_pmos[ids])
let cmfb1_mw = 1e3*vsup*abs(@n.xo.xcm1.xmx.nsg13_lv_pmos[ids] + @n.xo.xcm1.xmy.nsg13_lv_pmos[ids] + @n.xo.xcm1.xmd.nsg13_lv_pmos[ids] + @n.xo.xcm1.xmpp.nsg13_lv_pmos[ids] + @n.xo.xcm1.xmpq.nsg13_lv_pmos[ids])
let cmfb2_mw = 1e3*vsup*abs(@n.xo.xcm2.xmla.nsg13_lv_pmos[ids] + @n.xo.xcm2.xmlb.nsg13_lv_pmos[ids] + @n.xo.xcm2.xmxa.nsg13_lv_pmos[ids] + @n.xo.xcm2.xmxb.nsg13_lv_pmos[ids] + @n.xo.xcm2.xmm.nsg13_lv_pmos[ids])
let bias_mw = 1e3*vsup*(abs(@n.xb.xmp1.nsg13_lv_pmos[ids]) + 20e-6)
echo "stage1_power_mw = $&opamp_mw"
echo "stage2_power_mw = $&second_mw"
echo "cmfb1_power_mw = $&cmfb1_mw"
echo "cmfb2_power_mw = $&cmfb2_mw"
echo "bias_power_mw = $&bias_mw"

* square-law balance of the class-AB drive
* The square law cancels for (VDSAT(M12d) / VDSAT(M11))^2 = a^2 I12d / I2, with a = 0.7 the
* level shift's share of the gate swing in the settling bench. In moderate inversion PSP's VDSAT is not the square-law
* overdrive, so this ratio is printed beside that line and the settling bench's bump judges the balance.
let vdsat_ratio = @n.xo.xamp.xm12d.nsg13_lv_nmos[vdss] / @n.xo.xamp.xm11.nsg13_lv_pmos[vdss]
let drive_share = @n.xo.xamp.xm12d.nsg13_lv_nmos[ids] / (@n.xo.xamp.xm12d.nsg13_lv_nmos[ids] + @n.xo.xamp.xm12f.nsg13_lv_nmos[ids])
let balance_line = 0.7*sqrt(drive_share)
let drive_offset = 1e3*abs(v(DRVP) - v(VCMFB2))
echo "vdsat_ratio = $&vdsat_ratio"
echo "vdsat_ratio_line = $&balance_line"
echo "drive_share = $&drive_share"
echo "drv_offset_mv = $&drive_offset"

* second stage at full scale, OUTP high and OUTN low
alter VSWING dc=0.5
op
let m11 = 1e3*(@n.xo.xamp.xm11.nsg13_lv_pmos[vds] - @n.xo.xamp.xm11.nsg13_lv_pmos[vdss])
let m12 = 1e3*(@n.xo.xamp.xm12d.nsg13_lv_nmos[vds] - @n.xo.xamp.xm12d.nsg13_lv_nmos[vdss])
let m13 = 1e3*(@n.xo.xamp.xm13.nsg13_lv_pmos[vds] - @n.xo.xamp.xm13.nsg13_lv_pmos[vdss])
let m14 = 1e3*(@n.xo.xamp.xm14d.nsg13_lv_nmos[vds] - @n.xo.xamp.xm14d.nsg13_lv_nmos[vdss])
let swing = v(OUTP) - v(OUTN)
echo "swing_v = $&swing"
echo "full_m11_mv = $&m11"
echo "full_m12_mv = $&m12"
echo "full_m13_mv = $&m13"
echo "full_m14_mv = $&m14"
let full = vector(4)
let full[0] = m11
let full[1] = m12
let full[2] = m13
let full[3] = m14
let full_least = vecmin(full)
echo "full_least_mv = $&full_least"
.endc
.end
