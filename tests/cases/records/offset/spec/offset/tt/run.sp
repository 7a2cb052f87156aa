* run at tt, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-3
.temp 27
.param vdd=1.2
.end
