# Included by tests/cases/datasheet/signoff/primitives.toml.
[[spec]]
name = "offset"
figure = "dp.offset_mv"
max = 0.8
unit = "mV"
