bias generator start-up from an enable edge and from a supply ramp, and its sleep current
.include ../spice/bias.spice
.include ../spice/coil.spice
.include ../spice/decap.spice
.include ../spice/interstage.spice
.include ../spice/pa_core.spice

* case a: steady supply with the macro's vdd decap, enable at 20 ns, power-down at 1400 ns
vsup_a sup_a 0 {vdd}
lsup_a sup_a supl_a 1n
rsup_a supl_a vdd_a 0.1
xdecap_a vdd_a 0 decap
ven_a ens_a 0 pulse(0 {vdd} 20n 100p 100p 1380n 20u)
ren_a ens_a en_a 1k
venb_a enbs_a 0 pulse({vdd} 0 20n 100p 100p 1380n 20u)
renb_a enbs_a enb_a 1k
xbias_a en_a enb_a vg_a ib1_a ib2_a vdd_a 0 bias

* dac buffer references: the diode and the gates of its five mirrors
vm1_a buf1_a ib1_a 0
xref1_a buf1_a buf1_a vdd_a vdd_a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir1_a vdd_a buf1_a vdd_a vdd_a sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=1 ad=4.756 as=4.756 pd=33.38 ps=33.38
vm2_a buf2_a ib2_a 0
xref2_a buf2_a buf2_a vdd_a vdd_a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir2_a vdd_a buf2_a vdd_a vdd_a sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=1 ad=4.756 as=4.756 pd=33.38 ps=33.38

* interstage, its coupling mim held by the driver's off switch
xinter_a dout_a gate_a vg_a 0 interstage
xmo_a dout_a vdd_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6

* power stage, with its cascode gate, drain, varactor gates and controls on a steady supply of their own
* the branch ports sit at vss, where the output load holds them, because no rf runs here
vdrain_a drain_a 0 {vdd}
xcore_a gate_a drain_a 0 0 drain_a drain_a drain_a 0 pa_core

* case b: supply ramp from 0 to vdd in 1 us, enable following the supply
vsup_b sup_b 0 pwl(0 0 10n 0 1010n {vdd})
lsup_b sup_b supl_b 1n
rsup_b supl_b vdd_b 0.1
xdecap_b vdd_b 0 decap
ven_b ens_b 0 pwl(0 0 10n 0 1010n {vdd})
ren_b ens_b en_b 1k
renb_b enb_b 0 1k
xbias_b en_b enb_b vg_b ib1_b ib2_b vdd_b 0 bias

vm1_b buf1_b ib1_b 0
xref1_b buf1_b buf1_b vdd_b vdd_b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir1_b vdd_b buf1_b vdd_b vdd_b sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=1 ad=4.756 as=4.756 pd=33.38 ps=33.38
vm2_b buf2_b ib2_b 0
xref2_b buf2_b buf2_b vdd_b vdd_b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir2_b vdd_b buf2_b vdd_b vdd_b sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=1 ad=4.756 as=4.756 pd=33.38 ps=33.38

xinter_b dout_b gate_b vg_b 0 interstage
xmo_b dout_b vdd_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6

vdrain_b drain_b 0 {vdd}
xcore_b gate_b drain_b 0 0 drain_b drain_b drain_b 0 pa_core

* wire loads of the macro (estimates)
cw_ib1_a ib1_a 0 20f
cw_ib2_a ib2_a 0 20f
cw_vg_a vg_a 0 40f
cw_gate_a gate_a 0 40f
cw_ib1_b ib1_b 0 20f
cw_ib2_b ib2_b 0 20f
cw_vg_b vg_b 0 40f
cw_gate_b gate_b 0 40f

.control
set num_threads=1
save v(sup_a) v(en_a) v(vg_a) v(vg_b) i(vm1_a) i(vm2_a) i(vdrain_a) i(vdrain_b) i(vm1_b) i(vm2_b) i(vsup_a)
tran 50p 2000n 0 200p

let iref_a1 = i(vm1_a)
let iref_a2 = i(vm2_a)
let iq_a = -i(vdrain_a)
let iref_b1 = i(vm1_b)
let iref_b2 = i(vm2_b)
let iq_b = -i(vdrain_b)
let idd = -i(vsup_a)

* final values, mean of the last 50 ns before power-down
meas tran supply avg v(sup_a) from=1350n to=1400n
meas tran fin_a1 avg iref_a1 from=1350n to=1400n
meas tran fin_a2 avg iref_a2 from=1350n to=1400n
meas tran fin_q avg iq_a from=1350n to=1400n
meas tran fin_vg avg v(vg_a) from=1350n to=1400n
meas tran fin_b1 avg iref_b1 from=1350n to=1400n
meas tran fin_b2 avg iref_b2 from=1350n to=1400n
meas tran fin_qb avg iq_b from=1350n to=1400n
meas tran fin_vgb avg v(vg_b) from=1350n to=1400n
meas tran idd_a avg idd from=1350n to=1400n

* the same 100 ns earlier
meas tran early_a1 avg iref_a1 from=1250n to=1300n
meas tran early_q avg iq_a from=1250n to=1300n
meas tran early_vg avg v(vg_a) from=1250n to=1300n
meas tran early_b1 avg iref_b1 from=1250n to=1300n
meas tran early_qb avg iq_b from=1250n to=1300n
meas tran early_vgb avg v(vg_b) from=1250n to=1300n

* sleep current, two windows 100 ns apart after 400 ns asleep
meas tran sleep_early avg idd from=1800n to=1900n
meas tran sleep_late avg idd from=1900n to=2000n
meas tran vg_sleep max v(vg_a) from=1900n to=2000n

let t_en = -1
let half = supply/2
meas tran t_en when v(en_a)=half rise=1

* last entry into a band of 10% (currents) or 1% (vg) about the final value
let band_a1 = abs(iref_a1 - fin_a1) - 0.1*fin_a1
let band_a2 = abs(iref_a2 - fin_a2) - 0.1*fin_a2
let band_q = abs(iq_a - fin_q) - 0.1*fin_q
let band_vg = abs(v(vg_a) - fin_vg) - 0.01*fin_vg
let band_b1 = abs(iref_b1 - fin_b1) - 0.1*fin_b1
let band_b2 = abs(iref_b2 - fin_b2) - 0.1*fin_b2
let band_qb = abs(iq_b - fin_qb) - 0.1*fin_qb
let band_vgb = abs(v(vg_b) - fin_vgb) - 0.01*fin_vgb
let t_a1 = -1
let t_a2 = -1
let t_q = -1
let t_vg = -1
let t_b1 = -1
let t_b2 = -1
let t_qb = -1
let t_vgb = -1
meas tran t_a1 when band_a1=0 cross=last to=1400n
meas tran t_a2 when band_a2=0 cross=last to=1400n
meas tran t_q when band_q=0 cross=last to=1400n
meas tran t_vg when band_vg=0 cross=last to=1400n
meas tran t_b1 when band_b1=0 cross=last to=1400n
meas tran t_b2 when band_b2=0 cross=last to=1400n
meas tran t_qb when band_qb=0 cross=last to=1400n
meas tran t_vgb when band_vgb=0 cross=last to=1400n
let found = t_en gt 0 & t_a1 gt 0 & t_a2 gt 0 & t_q gt 0 & t_vg gt 0 & t_b1 gt 0 & t_b2 gt 0 & t_qb gt 0 & t_vgb gt 0

* every band must still hold just before power-down
let end_a1 = 1
let end_a2 = 1
let end_q = 1
let end_vg = 1
let end_b1 = 1
let end_b2 = 1
let end_qb = 1
let end_vgb = 1
meas tran end_a1 max band_a1 from=1300n to=1400n
meas tran end_a2 max band_a2 from=1300n to=1400n
meas tran end_q max band_q from=1300n to=1400n
meas tran end_vg max band_vg from=1300n to=1400n
meas tran end_b1 max band_b1 from=1300n to=1400n
meas tran end_b2 max band_b2 from=1300n to=1400n
meas tran end_qb max band_qb from=1300n to=1400n
meas tran end_vgb max band_vgb from=1300n to=1400n
let settled = end_a1 lt 0 & end_a2 lt 0 & end_q lt 0 & end_vg lt 0 & end_b1 lt 0 & end_b2 lt 0 & end_qb lt 0 & end_vgb lt 0

* a final value still drifting 100 ns earlier is no final value
let steady = abs(early_a1 - fin_a1) lt 0.01*fin_a1 & abs(early_q - fin_q) lt 0.01*fin_q & abs(early_vg - fin_vg) lt 0.002*fin_vg & abs(early_b1 - fin_b1) lt 0.01*fin_b1 & abs(early_qb - fin_qb) lt 0.01*fin_qb & abs(early_vgb - fin_vgb) lt 0.002*fin_vgb

* a reference that never started leaves these near zero
let started = fin_a1 gt 1e-6 & fin_a2 gt 1e-6 & fin_q gt 1e-3 & fin_b1 gt 1e-6 & fin_b2 gt 1e-6 & fin_qb gt 1e-3

* sleep: vg at vss and the current not rising; a current still falling reads as an upper bound
let asleep = vg_sleep lt 0.05 & sleep_late gt 0 & sleep_late lt 1.1*sleep_early

if started & steady & settled & found
  let t_edge = t_a1
  if t_a2 gt t_edge
    let t_edge = t_a2
  end
  if t_q gt t_edge
    let t_edge = t_q
  end
  let t_edge = (t_edge - t_en)*1e9

* the ramp ends at 1010 ns; a current already inside its band by then reads 0
  let t_ramp = t_b1
  if t_b2 gt t_ramp
    let t_ramp = t_b2
  end
  if t_qb gt t_ramp
    let t_ramp = t_qb
  end
  let t_ramp = (t_ramp - 1010e-9)*1e9
  if t_ramp lt 0
    let t_ramp = 0
  end
  let t_vg_edge = (t_vg - t_en)*1e9
  let t_vg_ramp = (t_vgb - 1010e-9)*1e9
  if t_vg_ramp lt 0
    let t_vg_ramp = 0
  end
  let iq_ma = fin_q*1e3
  let iref_ua = fin_a1*1e6
  let idd_ua = idd_a*1e6
  echo "t_start_ns = $&t_edge"
  echo "t_start_ns = $&t_ramp"
  echo "t_vg_ns = $&t_vg_edge"
  echo "t_vg_ns = $&t_vg_ramp"
  echo "iq_ma = $&iq_ma"
  echo "iref_ua = $&iref_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "Error: a current did not start or did not settle within the run"
end

if asleep
  let idd_sleep_ua = sleep_late*1e6
  echo "idd_sleep_ua = $&idd_sleep_ua"
else
  echo "Error: the power-down did not settle"
end
.endc
.end
