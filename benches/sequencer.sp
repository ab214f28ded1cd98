wake-up sequencer as synthesised hd cells: wake, fall and sleep leakage
.include ../build/rtl/wake_seq_cells.spice

* supply
vvccd vccd_src 0 {vccd}
lvccd vccd_src vccd_mid 1n
rvccd vccd_mid vccd 0.1

* reset, then en high from 20 ns to 154 ns
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vccd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 20n 0 20.1n {vccd} 154n {vccd} 154.1n 0)
ren en_src en 1k

* tuner codes 10101 and 01010
vhigh high 0 {vccd}
rtune1_0 high tune1_0 1k
rtune1_1 0 tune1_1 1k
rtune1_2 high tune1_2 1k
rtune1_3 0 tune1_3 1k
rtune1_4 high tune1_4 1k
rtune2_0 0 tune2_0 1k
rtune2_1 high tune2_1 1k
rtune2_2 0 tune2_2 1k
rtune2_3 high tune2_3 1k
rtune2_4 0 tune2_4 1k

* host clock
* The host restarts and stops the clock 17 ns after clk_req moves, so the gate changes while the
* 100 MHz reference is low. The first edge then comes 20 ns after clk_req, and no pulse is cut short.
vref ref 0 pulse(0 1 41n 100p 100p 4.9n 10n)
ahost [%v(ref) %vd(clk_req 0)] [dref dreq] host_read
.model host_read adc_bridge in_low=0.3 in_high=0.7 rise_delay=10p fall_delay=10p
alatency dreq dlate host_latency
.model host_latency d_buffer rise_delay=17n fall_delay=17n
agate [dref dlate] dclk host_gate
.model host_gate d_and rise_delay=10p fall_delay=10p
aclk [dclk] [clk_src] host_drive
.model host_drive dac_bridge out_low=0 out_high={vccd} t_rise=100p t_fall=100p
rclk clk_src clk 1k

xseq clk rst_n en tune1_0 tune1_1 tune1_2 tune1_3 tune1_4 tune2_0 tune2_1 tune2_2 tune2_3 tune2_4
+ clk_req ready busy bias_en dac_en drv_en code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 vccd 0 wake_seq_cells

* level shifter inputs
cclk_req clk_req 0 10f
cready ready 0 10f
cbusy busy 0 10f
cbias_en bias_en 0 10f
cdac_en dac_en 0 10f
cdrv_en drv_en 0 10f
ccode1_0 code1_0 0 10f
ccode1_1 code1_1 0 10f
ccode1_2 code1_2 0 10f
ccode1_3 code1_3 0 10f
ccode1_4 code1_4 0 10f
ccode2_0 code2_0 0 10f
ccode2_1 code2_1 0 10f
ccode2_2 code2_2 0 10f
ccode2_3 code2_3 0 10f
ccode2_4 code2_4 0 10f

* ngspice drops trtol to 1 once XSPICE devices are present. Only the host clock uses them, and its
* edges are breakpoints of vref, so the default of 7 is restored, which halves the run time.
.options xtrtol=7

.csparam supply={vccd}

.control
set num_threads=1
save v(en) v(clk) v(clk_req) v(ready) v(busy) v(bias_en) v(dac_en) v(drv_en)
+ v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4)
+ v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) i(vvccd)
tran 100p 325n 0 2n

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let errors = 0

* edges, -1 where an edge is missing
let t_en_rise = -1
let t_en_fall = -1
let t_clk = -1
meas tran t_en_rise when v(en)=$&half rise=1
meas tran t_en_fall when v(en)=$&half fall=1
meas tran t_clk when v(clk)=$&half rise=1
foreach node bias_en busy dac_en drv_en ready
  let t_{$node}_rise = -1
  let t_{$node}_fall = -1
  meas tran t_{$node}_rise when v($node)=$&half rise=1
  meas tran t_{$node}_fall when v($node)=$&half fall=1
end
* clk_req is also high in reset, so its edges around the wake are its last ones
let t_clk_req_rise = -1
let t_clk_req_fall = -1
meas tran t_clk_req_rise when v(clk_req)=$&half rise=last
meas tran t_clk_req_fall when v(clk_req)=$&half fall=last

* clk_req high in reset, so that the host runs the clock that clears the flops
let level = -1
meas tran level min v(clk_req) from=2n to=9n
if level lt high
  echo "sequence: clk_req not high in reset"
  let errors = errors + 1
end

* every output low after reset, before en
foreach node clk_req ready busy bias_en dac_en drv_en code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
  let level = -1
  meas tran level max v($node) from=12n to=19n
  if level lt 0 | level gt low
    echo "sequence: $node not low before en"
    let errors = errors + 1
  end
end

* rise, against the times from en
let delay = t_bias_en_rise - t_en_rise
if t_bias_en_rise lt 0 | delay lt 0 | delay gt 2e-9
  echo "sequence: bias_en not set at once by en"
  let errors = errors + 1
end
let delay = t_clk_req_rise - t_en_rise
if t_clk_req_rise lt 0 | delay lt 0 | delay gt 2e-9
  echo "sequence: clk_req not set at once by en"
  let errors = errors + 1
end
let delay = t_busy_rise - t_en_rise
if t_busy_rise lt 0 | delay lt 35e-9 | delay gt 45e-9
  echo "sequence: busy not set 40 ns after en"
  let errors = errors + 1
end
let delay = t_dac_en_rise - t_en_rise
if t_dac_en_rise lt 0 | delay lt 65e-9 | delay gt 75e-9
  echo "sequence: dac_en not set 70 ns after en"
  let errors = errors + 1
end
let delay = t_drv_en_rise - t_en_rise
if t_drv_en_rise lt 0 | delay lt 115e-9 | delay gt 125e-9
  echo "sequence: drv_en not set 120 ns after en"
  let errors = errors + 1
end
let delay = t_ready_rise - t_en_rise
if t_ready_rise lt 0 | delay lt 115e-9 | delay gt 125e-9
  echo "sequence: ready not set 120 ns after en"
  let errors = errors + 1
end

* run, control outputs high and codes taken from tune
foreach node clk_req ready busy bias_en dac_en drv_en code1_0 code1_2 code1_4 code2_1 code2_3
  let level = -1
  meas tran level min v($node) from=145n to=153n
  if level lt high
    echo "sequence: $node not high in run"
    let errors = errors + 1
  end
end
foreach node code1_1 code1_3 code2_0 code2_2 code2_4
  let level = -1
  meas tran level max v($node) from=145n to=153n
  if level lt 0 | level gt low
    echo "sequence: $node not low in run"
    let errors = errors + 1
  end
end

* fall, each step after the one before
let delay = t_drv_en_fall - t_en_fall
if t_drv_en_fall lt 0 | delay lt 20e-9 | delay gt 32e-9
  echo "sequence: drv_en not cleared on the first synchronised edge"
  let errors = errors + 1
end
let delay = t_ready_fall - t_drv_en_fall
if t_ready_fall lt 0 | abs(delay) gt 1e-9
  echo "sequence: ready not cleared with drv_en"
  let errors = errors + 1
end
let delay = t_dac_en_fall - t_drv_en_fall
if t_dac_en_fall lt 0 | delay lt 18e-9 | delay gt 22e-9
  echo "sequence: dac_en not cleared two cycles after drv_en"
  let errors = errors + 1
end
let delay = t_bias_en_fall - t_dac_en_fall
if t_bias_en_fall lt 0 | delay lt 18e-9 | delay gt 22e-9
  echo "sequence: bias_en not cleared two cycles after dac_en"
  let errors = errors + 1
end
* busy drives the gate that clears bias_en, so it may lead by one gate delay
let delay = t_busy_fall - t_bias_en_fall
if t_busy_fall lt 0 | delay lt -1e-9 | delay gt 2e-9
  echo "sequence: busy not cleared with bias_en"
  let errors = errors + 1
end
let delay = t_clk_req_fall - t_bias_en_fall
if t_clk_req_fall lt 0 | delay lt -1e-9 | delay gt 2e-9
  echo "sequence: clk_req not cleared with bias_en"
  let errors = errors + 1
end

* asleep from clk_req falling, leakage over the 50 ns after the first 50 ns
let valid = 1
if t_clk_req_rise lt 0 | t_clk lt t_clk_req_rise + 19e-9 | t_clk gt t_clk_req_rise + 23e-9
  echo "Error: the host clock did not start 20 ns after clk_req"
  let valid = 0
end
if t_clk_req_fall gt 0
  let t_sleep = t_clk_req_fall + 50e-9
  let t_wake = t_clk_req_fall + 100e-9
  let clock = -1
  meas tran clock max v(clk) from=$&t_sleep to=$&t_wake
  if clock lt 0 | clock gt low
    echo "Error: the host clock ran in sleep"
    let valid = 0
  end
  foreach node clk_req ready busy bias_en dac_en drv_en
    let level = -1
    meas tran level max v($node) from=$&t_sleep to=$&t_wake
    if level lt 0 | level gt low
      echo "sequence: $node not low in sleep"
      let errors = errors + 1
    end
  end
  let leak = 1
  meas tran leak avg i(vvccd) from=$&t_sleep to=$&t_wake
end

if t_en_rise lt 0 | t_en_fall lt 0
  echo "Error: en edges not found"
  let valid = 0
end
if valid
  echo "sequence_errors = $&errors"
  if t_ready_rise gt 0
    let t_ready_ns = (t_ready_rise - t_en_rise)*1e9
    echo "t_ready_ns = $&t_ready_ns"
  end
  if t_clk_req_fall gt 0 & leak lt 0
    let leak_na = -leak*1e9
    echo "leak_na = $&leak_na"
  end
end
.endc
.end
