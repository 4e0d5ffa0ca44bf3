# tests/cases/datasheet/signoff/primitives.toml with a drawn cell that open_run has no figure of.
include = "signoff/primitives.toml"

[[cell]]
name = "tg"
