tuner branches against control voltage and rf amplitude
.include ../spice/pa_core.spice

.param f0=2.44g
.csparam f_rf={f0}
.csparam vdd_v={vdd}

vsup vdd 0 {vdd}
vn1 n1 0 dc 0 sin(0 0 {f0})
vn2 n2 0 dc 0 sin(0 0 {f0})
vc1 ctl1 0 dc 0
vc2 ctl2 0 dc 0
xcore 0 vdd n1 n2 ctl1 ctl2 vdd 0 pa_core

.save v(n1) v(n2) i(vn1) i(vn2)

.control
set wr_singlescale
set wr_vecnames

* both branches at once, each driven at its own port; controls as shares of vdd, a little beyond
* the dac span of 0.35 to 0.95 at both ends
foreach amplitude 0.5 2 3.5 5
  alter @vn1[sin] = [ 0 $amplitude $&f_rf ]
  alter @vn2[sin] = [ 0 $amplitude $&f_rf ]
  foreach share 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
    let ctl = $share * vdd_v
    alter vc1 dc=$&ctl
    alter vc2 dc=$&ctl
    tran 4p 12n 0 4p
    linearize
    let freq_hz = 0*time + $&f_rf
    let ctl_v = 0*time + $&ctl
    let amplitude_v = 0*time + $amplitude
    let vbranch = v(n1)
    let ibranch = -i(vn1)
    wrdata branch1_a{$amplitude}_s{$share} vbranch ibranch ctl_v amplitude_v freq_hz
    let vbranch = v(n2)
    let ibranch = -i(vn2)
    wrdata branch2_a{$amplitude}_s{$share} vbranch ibranch ctl_v amplitude_v freq_hz
    destroy all
  end
end
.endc
.end
