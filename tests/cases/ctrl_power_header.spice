* Sign-off header stand-in at 1.2 V
.param vdd=1.2
