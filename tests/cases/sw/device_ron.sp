on-resistance of one swn device and of the swp device, each alone

xn n_d n_g 0 0 sg13_hv_nmos w={nmos_w} l={nmos_l} ng={nmos_ng}
vn_d n_d 0 50m
vn_g n_g 0 {vdd}

xp p_d 0 p_s p_s sg13_hv_pmos w={pmos_w} l={pmos_l} ng={pmos_ng}
vp_s p_s 0 {vdd}
vp_d p_d 0 {vdd-50m}

.control
set num_threads=1
op
let device_ron_n_ohm = 50m / @n.xn.nsg13_hv_nmos[ids]
let device_ron_p_ohm = 50m / @n.xp.nsg13_hv_pmos[ids]
print device_ron_n_ohm device_ron_p_ohm
.endc

.end
