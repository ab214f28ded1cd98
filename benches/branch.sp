branch bench: each tuner branch against control voltage at its 50 ohm swing and at 1.5 times it
.include ../spice/pa_core.spice

.param f0=2.44g
.csparam f_rf={f0}

* 50 ohm swing of the saturated stage, which follows vdd; these are the largest ratios over the
* corners (tt), so the 3rd-harmonic rule is read at no less than the real swing
.param swing1={0.85*vdd} swing2={0.9*vdd} large=1.5
.csparam swing1_v={swing1}
.csparam swing2_v={swing2}
.csparam large_scale={large}

* a detuned load can put 3.4 v peak on rfout while branch 2 sits at the low end of the span
.param swing_detuned=3.4
.csparam swing_detuned_v={swing_detuned}
.csparam ctl_low_v={0.35*vdd}

vsup vdd 0 {vdd}
vn1 n1 0 dc 0 sin(0 0 {f0})
vn2 n2 0 dc 0 sin(0 0 {f0})
vc1 ctl1 0 dc 0
vc2 ctl2 0 dc 0
xcore 0 vdd n1 n2 ctl1 ctl2 vdd 0 pa_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the steps are 0.1 v over the span at every corner (1.05 to 3.42 v), so the 3rd-harmonic rule can be read per code
foreach scale 1 $&large_scale
  let amplitude1 = $&swing1_v * $scale
  let amplitude2 = $&swing2_v * $scale

  * branch 1
  alter @vn2[sin] = [ 0 0 $&f_rf ]
  alter @vn1[sin] = [ 0 $&amplitude1 $&f_rf ]
  foreach ctl 0.4 0.7 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5
    alter vc1 dc=$ctl
    tran 4p 12n 0 4p
    linearize
    let vbranch = v(n1)
    let ibranch = -i(vn1)
    let freq_hz = 0*time + $&f_rf
    let ctl_v = 0*time + $ctl
    let swing_scale = 0*time + $scale
    wrdata branch1_x{$scale}_{$ctl} vbranch ibranch ctl_v swing_scale freq_hz
  end
  alter vc1 dc=0

  * branch 2
  alter @vn1[sin] = [ 0 0 $&f_rf ]
  alter @vn2[sin] = [ 0 $&amplitude2 $&f_rf ]
  foreach ctl 0.4 0.7 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5
    alter vc2 dc=$ctl
    tran 4p 12n 0 4p
    linearize
    let vbranch = v(n2)
    let ibranch = -i(vn2)
    let freq_hz = 0*time + $&f_rf
    let ctl_v = 0*time + $ctl
    let swing_scale = 0*time + $scale
    wrdata branch2_x{$scale}_{$ctl} vbranch ibranch ctl_v swing_scale freq_hz
  end
  alter vc2 dc=0
end

* centre node at the low end of the span, detuned swing
alter @vn1[sin] = [ 0 0 $&f_rf ]
alter vc2 dc=$&ctl_low_v
alter @vn2[sin] = [ 0 $&swing_detuned_v $&f_rf ]
tran 4p 12n 0 4p
let centre_low = -1e3
meas tran centre_low min v(xcore.g2) from=4n to=12n
if centre_low gt -1e3
  echo "centre_min_v = $&centre_low"
else
  echo "Error: no centre-node minimum"
end
.endc
.end
