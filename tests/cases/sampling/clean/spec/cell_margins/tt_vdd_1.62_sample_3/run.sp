* run at tt, 1.62 V, 27 C
.param MC_MM_SWITCH=1
.option seed=3 klu
.temp 27
.param vdd=1.62
