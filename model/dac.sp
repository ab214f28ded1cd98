tuner controls: both dacs with their buffers at every code, the branches carrying their 50 ohm swing
.include ../spice/bias.spice
.include ../spice/dac.spice
.include ../spice/dac_buffer.spice
.include ../spice/pa_core.spice
.include ../spice/decap.spice

.param swing1=2.8 swing2=3.0
.param f0=2.44g
.csparam f_rf={f0}
.csparam vdd_v={vdd}

* supply through its lead
vsup vsup 0 {vdd}
lsup vsup vdd1 1n
rsup vdd1 vdd 0.1

* level-shifted enables, as the shifters leave them awake
von en_src 0 {vdd}
voff enb_src 0 0
rbias_on en_src bias_on 1k
rbias_off enb_src bias_off 1k
rdac_on en_src dac_on 1k
rdac_off enb_src dac_off 1k
rdac_sleep_on enb_src dac_on 1e12
rdac_sleep_off en_src dac_off 1e12

* code bits and their complements from one code source
vcode code 0 dc 0
bb0 b0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb0b b0b 0 v = {vdd} - v(b0)
bb1b b1b 0 v = {vdd} - v(b1)
bb2b b2b 0 v = {vdd} - v(b2)
bb3b b3b 0 v = {vdd} - v(b3)
bb4b b4b 0 v = {vdd} - v(b4)

xbias bias_on bias_off vg ib1 ib2 vdd 0 bias
xdac1 dac_on dac_off b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b tap1 vdd 0 dac
xdac2 dac_on dac_off b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b tap2 vdd 0 dac
xbuf1 tap1 ctl1 ctl1 dac_on dac_off ib1 vdd 0 dac_buffer
xbuf2 tap2 ctl2 ctl2 dac_on dac_off ib2 vdd 0 dac_buffer
xdecap vdd 0 decap

* the branches at their swing, the power stage held off
vn1 n1 0 dc 0 sin(0 {swing1} {f0})
vn2 n2 0 dc 0 sin(0 {swing2} {f0})
xcore 0 vdd n1 n2 ctl1 ctl2 vdd 0 pa_core

* wire loads of pa_top on these nets
cw_vg vg 0 40f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_ctl1 ctl1 0 30f
cw_ctl2 ctl2 0 30f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f
cw_bias_on bias_on 0 30f
cw_bias_off bias_off 0 30f
cw_dac_on dac_on 0 30f
cw_dac_off dac_off 0 30f

.save v(ctl1) v(ctl2) v(vsup) i(vsup) v(b0) v(b1) v(b2) v(b3) v(b4)

.control
set wr_singlescale
set wr_vecnames

* every code, each from its own operating point, where the rf sources are at zero
* a dc sweep over the codes took longer (33 s against 24 s at tt)
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vcode dc=$level
  op
  let code_n = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)) / vdd_v
  let ctl1_v = v(ctl1)
  let ctl2_v = v(ctl2)
  let psup_w = -v(vsup)*i(vsup)
  echo "dac_op $&code_n $&ctl1_v $&ctl2_v $&psup_w"
  destroy all
end
alter vcode dc=0

* bias alone, dacs and buffers asleep, for the supply power that the chain already counts
alter rdac_on = 1e12
alter rdac_off = 1e12
alter rdac_sleep_on = 1k
alter rdac_sleep_off = 1k
op
let psup_w = -v(vsup)*i(vsup)
echo "dac_idle $&psup_w"
destroy all
alter rdac_on = 1k
alter rdac_off = 1k
alter rdac_sleep_on = 1e12
alter rdac_sleep_off = 1e12

* the branch swing at both ends of the span, long enough for the buffers to take up its onset
foreach level 0 31
  alter vcode dc=$level
  tran 40p 48n 0 40p
  linearize
  let vctl1 = v(ctl1)
  let vctl2 = v(ctl2)
  let code = 0*time + $level
  let freq_hz = 0*time + $&f_rf
  wrdata dac_rf_{$level} vctl1 vctl2 code freq_hz
  destroy all
end
.endc
.end
