block = "rect144"
kit = "ihp-sg13g2"
[switch
nmos_w_um = 200.0
