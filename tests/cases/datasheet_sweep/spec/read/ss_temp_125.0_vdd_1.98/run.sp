* read deck head
.temp 125.0
.param vdd=1.98
