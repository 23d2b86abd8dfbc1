include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "whole"
command = "python3 tools/pll_lock.py"
cell = ["bias", "vco_core"]

[[bench]]
name = "pump"
deck = "benches/cp_match.sp"

[[bench]]
name = "off"
deck = "benches/pll_off.sp"

[[spec]]
name = "pump_current"
figure = "pump.icp_ua"
min = 8
unit = "uA"
about = "Pump current (transistors)"

[[spec]]
name = "off_current"
figure = "off.idd_na"
max = 1000
unit = "nA"
about = "Disabled current (transistors)"
