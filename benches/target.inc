.param vref_target_mv = 426
