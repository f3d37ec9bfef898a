.param vref_target_mv = 420
.param vref_target_mv = 425
