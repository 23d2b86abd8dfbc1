kind = "models"

[[spec]]
name = "lock_time"
figure = "whole.lock_time_us"
max = 6
unit = "us"
about = "Lock time from enable (transistors)"

[[spec]]
name = "spo"
figure = "pump.spo_ps"
unit = "ps"
about = "Static phase offset from the pump currents (model)"
