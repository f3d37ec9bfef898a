.param vref_target = 420
