# tests/cases/datasheet/signoff/primitives.toml with a row that open_run did not measure.
include = "signoff/primitives.toml"

[[spec]]
name = "gain"
figure = "dp.gain_db"
min = 20
unit = "dB"
