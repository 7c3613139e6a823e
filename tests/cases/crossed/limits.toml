[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 20
unit = "us"

[[spec]]
name = "low"
figure = "hyst.low_mv"
max = 0.5
unit = "mV"

[[spec]]
name = "typical_only"
figure = "hyst.high_mv"
min = 3
unit = "mV"
corners = ["tt"]
