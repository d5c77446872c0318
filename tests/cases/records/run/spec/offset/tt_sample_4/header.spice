* tt sample 4
.option seed=4 rshunt=1e12
.temp 27
.param vdd=0.2
.param trim_set=0
