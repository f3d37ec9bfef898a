.param vref_target_mv = 431.5
