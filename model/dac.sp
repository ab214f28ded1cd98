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

* code bits and their complements, one code for both dacs
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb0b b0b 0 dc {vdd}
vb1b b1b 0 dc {vdd}
vb2b b2b 0 dc {vdd}
vb3b b3b 0 dc {vdd}
vb4b b4b 0 dc {vdd}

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

.save v(ctl1) v(ctl2) v(vsup) i(vsup)

.control
set wr_singlescale
set wr_vecnames

* operating point at every code; the rf sources are at zero there
foreach bit4 0 1
  foreach bit3 0 1
    foreach bit2 0 1
      foreach bit1 0 1
        foreach bit0 0 1
          let high0 = $bit0 * vdd_v
          let high1 = $bit1 * vdd_v
          let high2 = $bit2 * vdd_v
          let high3 = $bit3 * vdd_v
          let high4 = $bit4 * vdd_v
          let low0 = vdd_v - high0
          let low1 = vdd_v - high1
          let low2 = vdd_v - high2
          let low3 = vdd_v - high3
          let low4 = vdd_v - high4
          alter vb0 dc=$&high0
          alter vb1 dc=$&high1
          alter vb2 dc=$&high2
          alter vb3 dc=$&high3
          alter vb4 dc=$&high4
          alter vb0b dc=$&low0
          alter vb1b dc=$&low1
          alter vb2b dc=$&low2
          alter vb3b dc=$&low3
          alter vb4b dc=$&low4
          op
          let code = $bit0 + 2*$bit1 + 4*$bit2 + 8*$bit3 + 16*$bit4
          let ctl1_v = v(ctl1)
          let ctl2_v = v(ctl2)
          let psup_w = -v(vsup)*i(vsup)
          echo "dac_op $&code $&ctl1_v $&ctl2_v $&psup_w"
          destroy all
        end
      end
    end
  end
end

* bias alone, dacs and buffers asleep, for the supply power that the chain already counts
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vb0b dc=$&vdd_v
alter vb1b dc=$&vdd_v
alter vb2b dc=$&vdd_v
alter vb3b dc=$&vdd_v
alter vb4b dc=$&vdd_v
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
foreach bits 0 1
  let high = $bits * vdd_v
  let low = vdd_v - high
  alter vb0 dc=$&high
  alter vb1 dc=$&high
  alter vb2 dc=$&high
  alter vb3 dc=$&high
  alter vb4 dc=$&high
  alter vb0b dc=$&low
  alter vb1b dc=$&low
  alter vb2b dc=$&low
  alter vb3b dc=$&low
  alter vb4b dc=$&low
  tran 40p 80n 0 40p
  linearize
  let vctl1 = v(ctl1)
  let vctl2 = v(ctl2)
  let code = 0*time + 31*$bits
  let freq_hz = 0*time + $&f_rf
  wrdata dac_rf_{$bits} vctl1 vctl2 code freq_hz
  destroy all
end
.endc
.end
