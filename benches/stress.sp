stress bench: whole macro awake into an antenna of reflection 0.5, codes and angle from the run
.include ../spice/pa_top.spice
.include tune_code.inc
.include antenna.inc

* code1, code2 and load_deg come from the row or the sweep
.param f_drive=2.44g
.csparam f_rf={f_drive}
.csparam load_deg_v={load_deg}

.include awake.inc
xant load 0 antenna gamma_deg={load_deg} f={f_drive}
* dc path for rfout, which the antenna's series capacitor leaves floating
rdc load 0 1meg
.end
