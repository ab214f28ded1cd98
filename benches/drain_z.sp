drain impedance bench: intrinsic drain of the quiescent macro at f0, 2f0 and 3f0
.include ../spice/pa_top.spice
.include tune_code.inc

.param code1=1 code2=0

* supplies through their leads
vsup vsup 0 {vdd}
lsup vsup vdd1 1n
rsup vdd1 vdd 0.1
vlog vlog 0 {vccd}
llog vlog vccd1 1n
rlog vccd1 vccd 0.1

* source quiet, 50 ohm at rfin; rfout into 50 ohm
vrf src 0 dc 0
rsrc src rfin 50
rload rfout 0 50

* awake, at the 50 ohm code
rbias vccd bias_en 1k
rdac vccd dac_en 1k
rdrv vccd drv_en 1k
xcode1 code1_0 code1_1 code1_2 code1_3 code1_4 0 tune_code code={code1} level={vccd}
xcode2 code2_0 code2_1 code2_2 code2_3 code2_4 0 tune_code code={code2} level={vccd}

xtop rfin rfout vdd 0 vccd bias_en dac_en drv_en
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 pa_top

* test current into the drain, beside the core's own output capacitance
itest 0 xtop.drain dc 0 ac 1

.control
set num_threads=1
op
let vg_v = v(xtop.vg)
let vdrain_v = v(xtop.drain)
echo "vg_v = $&vg_v"
echo "drain_dc_v = $&vdrain_v"

* each sweep lands on f, 2f and 3f of one frequency of the band
ac lin 3 2.4g 7.2g
ac lin 3 2.44g 7.32g
ac lin 3 2.4835g 7.4505g

* mid band
let z = ac2.v(xtop.drain)
let r1 = real(z[0])
let x1 = imag(z[0])
let z2 = mag(z[1])
let z3 = mag(z[2])
let z2_ratio = z2/r1
let z3_ratio = z3/r1
echo "z1_re_ohm = $&r1"
echo "z1_im_ohm = $&x1"
echo "z2_ohm = $&z2"
echo "z3_ohm = $&z3"
echo "z2_ratio = $&z2_ratio"
echo "z3_ratio = $&z3_ratio"

* band edges, worst of the two
let zl = ac1.v(xtop.drain)
let zh = ac3.v(xtop.drain)
let z2_edge = max(mag(zl[1])/real(zl[0]), mag(zh[1])/real(zh[0]))
let z3_edge = min(mag(zl[2])/real(zl[0]), mag(zh[2])/real(zh[0]))
echo "z2_ratio_edge = $&z2_edge"
echo "z3_ratio_edge = $&z3_edge"
.endc
.end
