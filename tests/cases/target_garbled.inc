.param vref_target_mv = 4z0
