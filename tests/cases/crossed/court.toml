include = "tests/cases/crossed/limits.toml"

[[spec]]
name = "live"
figure = "startup.iref_ua"
min = 5
max = 20
unit = "uA"

[[spec]]
name = "spread"
figure = "hyst.offset_abs_mv"
max = 30
unit = "mV"
samples = 30
