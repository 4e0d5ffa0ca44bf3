# A configuration in signoff's form for tests/test_datasheet.py: one row, included from a limits
# file as the project's configurations include the locked ones, and two drawn cells.
include = "signoff/offset.limits.toml"

[library]
cells = ["dp_n", "dp_p"]
layout = "build/gds/{cell}.gds"
