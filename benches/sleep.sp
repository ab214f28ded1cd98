sleep bench: whole macro asleep with the sequencer as kit cells, clk stopped, drive on
.include ../spice/pa_top.spice
.include tune_code.inc
.include ../build/rtl/wake_seq_cells.spice

.param f0=2.44g
.param code1=1 code2=0
.param t_sleep=2.1n

* two windows of 49 rf periods each, from 50 ns asleep
* the supply leads ring with the decap, so with the drive off the second window counts only if it agrees with the first within 0.05 ua
.param t_window={49/f0}
.csparam t_from={t_sleep+50n}
.csparam t_mid={t_sleep+50n+49/f0}
.csparam t_to={t_sleep+50n+98/f0}
.csparam t_stop={t_sleep+50n+98/f0+0.5n}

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

* host logic through 1 kohm; reset releases at t_sleep and clk stays low
vrst rsts 0 pwl(0 0 2n 0 {t_sleep} {vccd})
rrst rsts rst_n 1k
ven ens 0 0
ren ens en 1k
vclk clks 0 0
rclk clks clk 1k
xtune1 tune1_0 tune1_1 tune1_2 tune1_3 tune1_4 0 tune_code code={code1} level={vccd}
xtune2 tune2_0 tune2_1 tune2_2 tune2_3 tune2_4 0 tune_code code={code2} level={vccd}

* sequencer
xseq clk rst_n en tune1_0 tune1_1 tune1_2 tune1_3 tune1_4 tune2_0 tune2_1 tune2_2 tune2_3 tune2_4
+ clk_req ready busy bias_en dac_en drv_en
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 vccd 0 wake_seq_cells

* macro
xtop rfin rfout vdd 0 vccd bias_en dac_en drv_en
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 pa_top
rload rfout 0 50

.save i(vsup) i(vlog) v(bias_en) v(dac_en) v(drv_en) v(clk_req)

.control
set num_threads=1
set failed = 0
set idd_on = 0
set idd_off = 0

* drive on (1), then off (0)
foreach drive 1 0
  if $drive eq 0
    alter @vrf[sin] = [ 0 0 2.44e9 ]
    tran 100p $&t_stop 0 100p
  else
    tran 20p $&t_stop 0 20p
  end

  let supply = -(i(vsup) + i(vlog))
  let vdd_current = -i(vsup)
  let vccd_current = -i(vlog)
  meas tran idd_first avg supply from=$&t_from to=$&t_mid
  meas tran idd avg supply from=$&t_mid to=$&t_to
  meas tran idd_vdd avg vdd_current from=$&t_mid to=$&t_to
  meas tran idd_vccd avg vccd_current from=$&t_mid to=$&t_to
  meas tran on_bias max v(bias_en) from=$&t_from to=$&t_to
  meas tran on_dac max v(dac_en) from=$&t_from to=$&t_to
  meas tran on_drv max v(drv_en) from=$&t_from to=$&t_to
  meas tran on_req max v(clk_req) from=$&t_from to=$&t_to
  let drift = abs(idd - idd_first)
  let idd_ua = idd*1e6
  let idd_vdd_ua = idd_vdd*1e6
  let idd_vccd_ua = idd_vccd*1e6
  let drift_ua = drift*1e6

  * a sequencer output left high means the macro is not asleep, so no figure
  if on_bias gt 0.2 | on_dac gt 0.2 | on_drv gt 0.2 | on_req gt 0.2
    echo "Error: a sequencer output is high during the sleep window (drive $drive)"
    set failed = 1
  end
  * with the drive on the reading still moves by 0.1 to 0.5 ua between windows and with the time step, so it is printed but not held to 0.05 ua
  if $drive eq 0
    if drift gt 50e-9
      echo "Error: sleep current still moving with the drive off, $&idd_first A then $&idd A"
      set failed = 1
    end
  end
  if idd lt 0
    echo "Error: sleep current below zero (drive $drive, $&idd A), a fault of the measurement"
    set failed = 1
  end
  if $drive eq 1
    set idd_on = $&idd_ua
    echo "idd_on_ua = $&idd_ua"
    echo "idd_vdd_on_ua = $&idd_vdd_ua"
    echo "idd_vccd_on_ua = $&idd_vccd_ua"
    echo "drift_on_ua = $&drift_ua"
  else
    set idd_off = $&idd_ua
    echo "idd_off_ua = $&idd_ua"
    echo "idd_vdd_off_ua = $&idd_vdd_ua"
    echo "idd_vccd_off_ua = $&idd_vccd_ua"
    echo "drift_off_ua = $&drift_ua"
  end
end

* the row takes the larger of the two, and nothing when either reading failed
if $failed eq 0
  if $idd_on gt $idd_off
    echo "idd_ua = $idd_on"
  else
    echo "idd_ua = $idd_off"
  end
end
.endc
.end
