block = "rect144"
kit = "ihp-sg13g2"
limits = "signoff/rect144.limits.toml"

[switch]
nmos_l_um = 0.45
pmos_l_um = 0.40
finger_w_max_um = 20.0
nmos_w_um = [200.0, 400.0]
pmos_w_um = [100.0, 300.0]
w_step_um = 10.0

[drv]
nmos_l_um = 0.45
pmos_l_um = 0.40
pmos_per_nmos = 2.5
first_nmos_w_um = 0.5
stages = [1, 2, 3]

[model]
decap_pf = 100.0
turn_on_late_ns = 0.04
turn_off_late_ns = -0.04
vce_min = 0.87
pce_tolerance_pts = 0.1

[budget]
switch_and_drive_pct = 32.0
timing_pct = 2.0
vdda_ua = 40.0
logic_ua = 30.0
