* run at tt, 1.2 V, 27 C
.option seed=1 method=gear reltol=1e-3
.temp 27
.param vdd=1.2
.param code=5.0
.param code=5
.param anom={(20+4*code)*1e-6}
.param fin=50e6
.tran 0.25n {tend} 0 {tmax}
.param vdd=1.2
.param code=5.0
.end
