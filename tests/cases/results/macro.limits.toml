# results test limits
[[spec]]
name   = "output"
figure = "pump.vout_v"
min    = 1.95
unit   = "V"

[[spec]]
name   = "frequency"
figure = "trim.fsw_mhz"
min    = 8.5
max    = 11.5
unit   = "MHz"

[[spec]]
name    = "ready_stretch"
figure  = "pump.t_ready_us"
max     = 1.0
unit    = "us"
stretch = true
