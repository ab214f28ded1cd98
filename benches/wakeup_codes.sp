wakeup bench at the end codes: whole macro from sleep into an antenna of reflection 0.5, codes and angle from the run
.include ../spice/pa_top.spice
.include tune_code.inc
.include antenna.inc
.include ../build/rtl/seq_rtl.inc

* code1, code2 and load_deg come from the row or the sweep
.param f0=2.44g

* en rises once, over the wakeup bench's run
.param t_stop=290n
ven ens 0 pwl(0 0 {t_en} 0 {t_en+100p} {vccd})
.include wakeup.inc
xant rfout 0 antenna gamma_deg={load_deg} f={f0}
* dc path for rfout, which the antenna's series capacitor leaves floating
rdc rfout 0 1meg
.end
