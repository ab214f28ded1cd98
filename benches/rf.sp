rf bench: whole macro awake, 5 dBm drive, 50 ohm load
.include ../spice/pa_top.spice
.include tune_code.inc

.param code1=1 code2=0
.param f_drive={freq}
.csparam f_rf={freq}
.csparam vccd_v={vccd}

.include awake.inc
rload load 0 50
.end
