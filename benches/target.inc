.param vref_target_mv = 424
