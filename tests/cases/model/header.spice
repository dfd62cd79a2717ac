* test header with no kit models
.param MC_MM_SWITCH=0
.option seed=1
.temp 25
.param vdd=1.8
