block = "rect144"
kit = "ihp-sg13g2"

[switch]
nmos_w_um = 200.0
nmos_l_um = 0.45
pmos_w_um = 150.0
pmos_l_um = 0.40
finger_w_max_um = 9.6
