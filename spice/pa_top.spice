* tunable class-f pa macro
.include coil.spice
.include level_shift.spice
.include bias.spice
.include dac.spice
.include dac_buffer.spice
.include input_match.spice
.include driver.spice
.include interstage.spice
.include pa_core.spice
.include harmonic_filter.spice
.include decap.spice

.subckt pa_top rfin rfout vdd vss vccd bias_en dac_en drv_en
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4

* level shifters
xls_bias bias_en bias_on bias_off vccd vdd vss level_shift
xls_dac dac_en dac_on dac_off vccd vdd vss level_shift
xls_drv drv_en drv_on drv_off vccd vdd vss level_shift
xls_c10 code1_0 c1b0 c1b0n vccd vdd vss level_shift
xls_c11 code1_1 c1b1 c1b1n vccd vdd vss level_shift
xls_c12 code1_2 c1b2 c1b2n vccd vdd vss level_shift
xls_c13 code1_3 c1b3 c1b3n vccd vdd vss level_shift
xls_c14 code1_4 c1b4 c1b4n vccd vdd vss level_shift
xls_c20 code2_0 c2b0 c2b0n vccd vdd vss level_shift
xls_c21 code2_1 c2b1 c2b1n vccd vdd vss level_shift
xls_c22 code2_2 c2b2 c2b2n vccd vdd vss level_shift
xls_c23 code2_3 c2b3 c2b3n vccd vdd vss level_shift
xls_c24 code2_4 c2b4 c2b4n vccd vdd vss level_shift

* bias
xbias bias_on bias_off vg ib1 ib2 vdd vss bias

* tuner controls
xdac1 dac_on dac_off c1b0 c1b0n c1b1 c1b1n c1b2 c1b2n c1b3 c1b3n c1b4 c1b4n tap1 vdd vss dac
xdac2 dac_on dac_off c2b0 c2b0n c2b1 c2b1n c2b2 c2b2n c2b3 c2b3n c2b4 c2b4n tap2 vdd vss dac
xbuf1 tap1 ctl1 ctl1 dac_on dac_off ib1 vdd vss dac_buffer
xbuf2 tap2 ctl2 ctl2 dac_on dac_off ib2 vdd vss dac_buffer

* signal path
xmatch rfin din vss input_match
xdrv din dout drv_on drv_off vdd vss driver
xinter dout gate vg vss interstage
xcore gate drain n1 rfout ctl1 ctl2 vdd vss pa_core
xfilter drain n1 vdd vss harmonic_filter
xl0 n1 rfout coil l=2.5n
xdecap vdd vss decap

* wire loads (estimates)
cw_din din vss 20f
cw_dout dout vss 30f
cw_gate gate vss 40f
cw_drain drain vss 60f
cw_n1 n1 vss 40f
cw_vg vg vss 40f
cw_tap1 tap1 vss 10f
cw_tap2 tap2 vss 10f
cw_ctl1 ctl1 vss 30f
cw_ctl2 ctl2 vss 30f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_bias_on bias_on vss 30f
cw_bias_off bias_off vss 30f
cw_dac_on dac_on vss 30f
cw_dac_off dac_off vss 30f
cw_drv_on drv_on vss 30f
cw_drv_off drv_off vss 30f
cw_c1b0 c1b0 vss 15f
cw_c1b0n c1b0n vss 15f
cw_c1b1 c1b1 vss 15f
cw_c1b1n c1b1n vss 15f
cw_c1b2 c1b2 vss 15f
cw_c1b2n c1b2n vss 15f
cw_c1b3 c1b3 vss 15f
cw_c1b3n c1b3n vss 15f
cw_c1b4 c1b4 vss 15f
cw_c1b4n c1b4n vss 15f
cw_c2b0 c2b0 vss 15f
cw_c2b0n c2b0n vss 15f
cw_c2b1 c2b1 vss 15f
cw_c2b1n c2b1n vss 15f
cw_c2b2 c2b2 vss 15f
cw_c2b2n c2b2n vss 15f
cw_c2b3 c2b3 vss 15f
cw_c2b3n c2b3n vss 15f
cw_c2b4 c2b4 vss 15f
cw_c2b4n c2b4n vss 15f
.ends pa_top
