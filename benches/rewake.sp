rewake bench: whole macro woken, put to sleep for a set time and woken again, sequencer rtl acting, 50 ohm load
.include ../spice/pa_top.spice
.include tune_code.inc
.include ../build/rtl/seq_rtl.inc

.param f0=2.44g
.param code1=1 code2=0
.param sleep=68n

* en falls after 240 ns awake, long after the boost has ended, and 1 ns before a clock edge
* bias_en falls on the seventh edge after, at 311 ns, and en rises once it has been low for sleep
* the clock keeps running through the sleep, so dac_en follows the second en by 50 to 60 ns
* the second wake is timed over t_run, 280 ns as in the wakeup bench
.param t_off=250n t_on={311n+sleep} t_run=280n
.param t_stop={t_on+t_run}
ven ens 0 pwl(0 0 {t_en} 0 {t_en+100p} {vccd} {t_off} {vccd} {t_off+100p} 0 {t_on} 0 {t_on+100p} {vccd})

.include wakeup.inc
rload rfout 0 50
.end
