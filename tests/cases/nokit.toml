# A configuration naming a kit that is not on this machine: signoff validate must refuse it.
kind = "analog"
kit = "nokit"

[library]
cells = ["dp_n"]
layout = ""
