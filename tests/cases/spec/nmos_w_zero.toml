block = "rect144"
kit = "ihp-sg13g2"
limits = "signoff/rect144.limits.toml"

[switch]
nmos_l_um = 0.45
pmos_l_um = 0.40
finger_w_max_um = 20.0
nmos_w_um = [0.0, 400.0]
pmos_w_um = [100.0, 300.0]
w_step_um = 10.0

[drv]
nmos_l_um = 0.45
pmos_l_um = 0.40
pmos_per_nmos = 2.5
first_nmos_w_um = 0.5
stages = [3, 5]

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

[bias]
nmos_w_um = 2.0
nmos_l_um = 2.0
pmos_w_um = 4.0
pmos_l_um = 2.0
ratio = 4.0
rppd_w_um = 0.5
rppd_l_um = [20.0, 200.0]
rppd_step_um = 1.0
unit_ua = 4.0
# The reference runs from the passive level of a cold start
passive_v = 1.3

[cmp]
pair_l_um = 0.6
finger_w_um = 1.0
reference_fingers = 1
# The signal device is eight times the reference, so the trip point lies below VOUT and the
# comparator decides on the leg's rising edge rather than on the small I*Ron of a conducting switch
ratio = 8
reference_units = 1.0
signal_units = [1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
gate_cap_um = 15.0
overdrive_mv = 100.0
window_share = 1.0
release_share = 0.65
inverter_nmos_w_um = 1.2
inverter_pmos_w_um = 0.6

[dly]
bits = 4
td_units = 1.4
td_fall_units = 1.5
pw_units = 2.75
td_cap_w_um = 0.3
td_cap_l_um = 0.4
pw_cap_w_um = 0.4
pw_cap_l_um = 0.6
td_fixed_w_um = [0.0, 4.0]
pw_fixed_w_um = [0.0, 4.0]
fixed_step_um = 0.1
latch_w_um = [1.2, 1.2]
gate_w_um = [0.6, 2.4]
inverter_w_um = [0.6, 1.2]
step_max_ns = 0.08
spare_codes = 2

[flag]
clock_first_w_um = [1.0, 0.6]
clock_second_w_um = [0.3, 1.0]
tail_w_um = 0.6
pair_w_um = 0.6
latch_w_um = [0.3, 0.3]
reset_w_um = 0.45
equalise_w_um = 0.3
stage_w_um = [0.6, 0.3]
enable_above_pts = 1.0
