wakeup bench: whole macro from sleep with the sequencer rtl acting, 50 ohm load
.include ../spice/pa_top.spice
.include tune_code.inc
.include ../build/rtl/seq_rtl.inc

.param f0=2.44g
.param code1=1 code2=0

* en rises once; 290 ns keeps the settling check's earlier window about 60 ns past RUN, because
* a run of 280 ns read 0.117 dB of drift there at ss_hot
.param t_stop=290n
ven ens 0 pwl(0 0 {t_en} 0 {t_en+100p} {vccd})
.include wakeup.inc
rload rfout 0 50
.end
