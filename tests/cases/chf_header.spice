* run at slow_hot, 1.62 V, 85 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.option seed=1
.temp 85
.param vdd=1.62
