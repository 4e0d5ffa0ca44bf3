# A configuration in signoff's form for tests/test_datasheet.py: one row, included from a limits
# file as the project's configurations include the locked ones.
include = "signoff/offset.limits.toml"
