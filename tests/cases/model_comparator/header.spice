* stand-in for the signoff header
.param vdd=1.8 vcm=0.9 ibias=1e-05
