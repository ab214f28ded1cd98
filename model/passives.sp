passives at f0: two-port of the harmonic filter from drain to n1, and the series coil l0
.include ../spice/coil.spice
.include ../spice/harmonic_filter.spice

.param l0=2.5n

vsup vdd 0 {vdd}

* port 2 open
v1open dopen 0 dc {vdd} ac 1
xopen dopen nopen vdd 0 harmonic_filter
ropen nopen 0 1e12

* port 2 shorted
v1short dshort 0 dc {vdd} ac 1
xshort dshort nshort vdd 0 harmonic_filter
v2short nshort 0 dc 0

* series coil, far end shorted
vcoil ca 0 dc 0 ac 1
xl0 ca 0 coil l={l0}

.control
ac lin 1 2.44e9 2.44e9
let open_v2_re = real(v(nopen))
let open_v2_im = imag(v(nopen))
echo "open_v2 $&open_v2_re $&open_v2_im"
let open_i1_re = real(-i(v1open))
let open_i1_im = imag(-i(v1open))
echo "open_i1 $&open_i1_re $&open_i1_im"
let short_i1_re = real(-i(v1short))
let short_i1_im = imag(-i(v1short))
echo "short_i1 $&short_i1_re $&short_i1_im"
let short_i2_re = real(i(v2short))
let short_i2_im = imag(i(v2short))
echo "short_i2 $&short_i2_re $&short_i2_im"
let coil_i_re = real(-i(vcoil))
let coil_i_im = imag(-i(vcoil))
echo "coil_i $&coil_i_re $&coil_i_im"
.endc
.end
