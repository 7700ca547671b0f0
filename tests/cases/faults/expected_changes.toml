# The devices that each spec fault's patch changes in the netlists of powrix emit. w is the patched
# width over the clean one; a parameter under free may take whatever value the tool gives it.

[[patch]]
file = "tests/faults/halve_nmos_switch.patch"
cell = "swn"
devices = ["XMNP", "XMNN"]
w = 0.5
free = ["ng"]  # size splits the halved width into its own fingers

[[patch]]
file = "tests/faults/halve_pmos_switch.patch"
cell = "swp"
devices = ["XMP"]
w = 0.5
free = ["ng"]  # size splits the halved width into its own fingers

[[patch]]
file = "tests/faults/starve_comparator_tail.patch"
cell = "cmp"
devices = ["XMS2"]
w = 0.2
