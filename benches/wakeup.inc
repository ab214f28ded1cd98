* whole macro from sleep with the sequencer rtl acting; the deck gives f0, code1, code2, en (ens through
* the source ven, first rise at t_en), the run's length t_stop and the load on rfout
.param t_en=10n
* the host restarts clk 20 ns after clk_req, the latest the macro allows
.param t_clk={t_en+21n}
.csparam f_rf={f0}
.csparam vccd_v={vccd}
.csparam t_clk_s={t_clk}
.csparam t_stop_s={t_stop}

* supplies through their leads
vsup vsup 0 {vdd}
lsup vsup vdd1 1n
rsup vdd1 vdd 0.1
vlog vlog 0 {vccd}
llog vlog vccd1 1n
rlog vccd1 vccd 0.1

* 50 ohm source of 5 dBm available power
vrf src 0 dc 0 sin(0 1.125 {f0})
rsrc src rfin 50

* host logic through 1 kohm with 100 ps edges
vrst rsts 0 pwl(0 0 2n 0 2.1n {vccd})
rrst rsts rst_n 1k
ren ens en 1k
* the host clock still runs at power-up and gives one edge in reset, which clears the rtl's flops
* before it stops with clk_req
vclk clks clk_reset pulse(0 {vccd} {t_clk} 100p 100p 4.9n 10n)
vclk_reset clk_reset 0 pwl(0 0 0.5n 0 0.6n {vccd} 5.5n {vccd} 5.6n 0)
rclk clks clk 1k
xtune1 tune1_0 tune1_1 tune1_2 tune1_3 tune1_4 0 tune_code code={code1} level={vccd}
xtune2 tune2_0 tune2_1 tune2_2 tune2_3 tune2_4 0 tune_code code={code2} level={vccd}

* sequencer
xseq clk rst_n en tune1_0 tune1_1 tune1_2 tune1_3 tune1_4 tune2_0 tune2_1 tune2_2 tune2_3 tune2_4
+ clk_req ready busy bias_en dac_en drv_en
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 vccd 0 wake_seq_rtl

* macro
xtop rfin rfout vdd 0 vccd bias_en dac_en drv_en
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 pa_top
.save v(rfout) v(en) v(clk_req) v(ready) v(bias_en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 8p $&t_stop_s 0 8p

* the clock must not start before the host has seen clk_req for 20 ns
* clk_req is also high in reset, so its last rise before the clock starts is the one that en gives
let half = $&vccd_v/2
let t_req = -1
meas tran t_req when v(clk_req)=half rise=last to=$&t_clk_s
let early = $&t_clk_s - 20n
if t_req gt 0 & t_req le early
  linearize
  let vout = v(rfout)
  let en = v(en)
  let bias_en = v(bias_en)
  let vccd = 0*time + $&vccd_v
  let freq_hz = 0*time + $&f_rf
  wrdata wakeup.dat vout en bias_en vccd freq_hz
else
  echo "Error: clk_req did not rise 20 ns before the clock started"
end
.endc
