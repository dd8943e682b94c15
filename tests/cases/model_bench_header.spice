.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/models_global.spice
.option seed=1 
.temp 27
.param vdd=1.8
