* tt sample 2
.option seed=2 rshunt=1e12
.temp 27
.param vdd=0.2
.param trim_set=0
