* header without models
.param vdd=1.2
