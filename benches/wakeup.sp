wakeup bench: whole macro from sleep with the sequencer rtl acting, 50 ohm load
.include ../spice/pa_top.spice
.include tune_code.inc
.include ../build/rtl/seq_rtl.inc

.param f0=2.44g
.param code1=1 code2=0

.include wakeup.inc
rload rfout 0 50
.end
