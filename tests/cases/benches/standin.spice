* COMPARATOR
* OUTN is low while LEG is above VDDA + cmp_trip_mv. The decision reaches OUTN through one of four
* delay lines, picked by the overdrive of LEG (10, 30, 100 or 300 mV), so that one run of cmp.sp
* sees a different delay at each overdrive. While every delay is shorter than the window plus the
* 1 ns of settling, all lines hold the same level whenever the pick changes.
.subckt cmp LEG OUTN VBN VDDA VSS
Bside side VSS v = v(VDDA,VSS) * 0.5 * (1 - tanh((v(LEG,VSS) - v(VDDA,VSS) - cmp_trip_mv*1m) / 1m))
T10 side VSS late10 VSS z0=1k td={cmp_delay_od10_ps*1p}
R10 late10 VSS 1k
T30 side VSS late30 VSS z0=1k td={cmp_delay_od30_ps*1p}
R30 late30 VSS 1k
T100 side VSS late100 VSS z0=1k td={cmp_delay_od100_ps*1p}
R100 late100 VSS 1k
T300 side VSS late300 VSS z0=1k td={cmp_delay_od300_ps*1p}
R300 late300 VSS 1k
Bout OUTN VSS v = abs(v(LEG,VSS) - v(VDDA,VSS) - cmp_trip_mv*1m) < 20m ? v(late10,VSS)
+ : abs(v(LEG,VSS) - v(VDDA,VSS) - cmp_trip_mv*1m) < 60m ? v(late30,VSS)
+ : abs(v(LEG,VSS) - v(VDDA,VSS) - cmp_trip_mv*1m) < 200m ? v(late100,VSS) : v(late300,VSS)
Bq VDDA VSS i = cmp_iq_ua*1u
.ends cmp

* DELAY LINES
* P rises dly_td<TD>_ps after QI and falls dly_tp<PW>_ps later, both taken from tables over the
* codes. A ramp of 1 V per t_d on a 1 F node marks the time since QI rose.
.subckt dly OWNN QI Q P TD3 TD2 TD1 TD0 PW3 PW2 PW1 PW0 VBN VBP VDDD VSS
Btd_code td_code VSS v = 8*(v(TD3,VSS) > 1) + 4*(v(TD2,VSS) > 1) + 2*(v(TD1,VSS) > 1) + (v(TD0,VSS) > 1)
Bpw_code pw_code VSS v = 8*(v(PW3,VSS) > 1) + 4*(v(PW2,VSS) > 1) + 2*(v(PW1,VSS) > 1) + (v(PW0,VSS) > 1)
Btd td VSS v = pwl(v(td_code,VSS), 0,{dly_td0_ps}, 1,{dly_td1_ps}, 2,{dly_td2_ps}, 3,{dly_td3_ps},
+ 4,{dly_td4_ps}, 5,{dly_td5_ps}, 6,{dly_td6_ps}, 7,{dly_td7_ps}, 8,{dly_td8_ps}, 9,{dly_td9_ps},
+ 10,{dly_td10_ps}, 11,{dly_td11_ps}, 12,{dly_td12_ps}, 13,{dly_td13_ps}, 14,{dly_td14_ps}, 15,{dly_td15_ps})
Btp tp VSS v = pwl(v(pw_code,VSS), 0,{dly_tp0_ps}, 1,{dly_tp1_ps}, 2,{dly_tp2_ps}, 3,{dly_tp3_ps},
+ 4,{dly_tp4_ps}, 5,{dly_tp5_ps}, 6,{dly_tp6_ps}, 7,{dly_tp7_ps}, 8,{dly_tp8_ps}, 9,{dly_tp9_ps},
+ 10,{dly_tp10_ps}, 11,{dly_tp11_ps}, 12,{dly_tp12_ps}, 13,{dly_tp13_ps}, 14,{dly_tp14_ps}, 15,{dly_tp15_ps})
Bq Q VSS v = v(VDDD,VSS) * 0.5 * (1 - tanh((v(QI,VSS) - v(VDDD,VSS)/2) / 1m))
Bramp VSS ramp i = 0.5 * (1 + tanh((v(QI,VSS) - v(VDDD,VSS)/2) / 1m)) / (v(td,VSS)*1p)
Cramp ramp VSS 1
Rramp ramp VSS 1e15
Bp P VSS v = v(VDDD,VSS) * 0.25 * (1 + tanh((v(ramp,VSS) - 1) / 0.5m))
+ * (1 + tanh((1 + v(tp,VSS)/v(td,VSS) - v(ramp,VSS)) / 0.5m))
.ends dly

* DRIVER
* The gate is the inverse of IN and GB, the input of the last stage, follows IN, both without delay.
.subckt drv IN G GB VDDD VSS
Bg G VSS v = v(VDDD,VSS) - v(IN,VSS)
Bgb GB VSS v = v(IN,VSS)
.ends drv

* BIAS
* A load on each bias line is all that cmp.sp and dly.sp need. bias.sp runs the cell of bias_mos.spice.
.subckt bias VBN VBP VDDA VSS
Rbn VBN VSS 100k
Rbp VBP VDDA 100k
.ends bias

* FLAGS
* Each flag is armed by its edge of GB (FON by its rise, FOFF by its fall) and then charges its pin
* and 10 fF of its own with flag_drive_ua. LEG - VOUT, less the flag's offset, is sampled as the pin
* passes vdd/4; a sample below zero lets the pin rise on to VDDA, and one above zero stops it
* there. The sample is taken (10 fF + the pin's load) * vdd/4 / flag_drive_ua after the edge, so
* a load on a pin moves its edge by the charge it adds over that current. A flag that is not armed
* holds its pin at VSS.
.subckt flag LEG VOUT GB FON FOFF VDDA VSS
.model hold_switch sw vt=0 vh=0 ron=1 roff=1e12
Bdiff_on diff_on VSS v = v(LEG,VSS) - v(VOUT,VSS) - flag_on_offset_mv*1m
Bdiff_off diff_off VSS v = v(LEG,VSS) - v(VOUT,VSS) - flag_off_offset_mv*1m
Barm_on arm_on VSS v = v(GB,VSS) > v(VDDA,VSS)/2 ? 1 : 0
Barm_off arm_off VSS v = v(GB,VSS) < v(VDDA,VSS)/2 ? 1 : 0
Bctrl_on ctrl_on VSS v = v(VDDA,VSS)/4 - 10m - v(FON,VSS)
Bctrl_off ctrl_off VSS v = v(VDDA,VSS)/4 - 10m - v(FOFF,VSS)
Son diff_on hold_on ctrl_on VSS hold_switch
Soff diff_off hold_off ctrl_off VSS hold_switch
Chold_on hold_on VSS 10f
Chold_off hold_off VSS 10f
Bfon VSS FON i = v(arm_on,VSS) > 0.5 ? ((v(FON,VSS) < v(VDDA,VSS)/4 || v(hold_on,VSS) < 0) && v(FON,VSS) < v(VDDA,VSS) ?
+ flag_drive_ua*1u : 0) : -v(FON,VSS)/100
Bfoff VSS FOFF i = v(arm_off,VSS) > 0.5 ? ((v(FOFF,VSS) < v(VDDA,VSS)/4 || v(hold_off,VSS) < 0) && v(FOFF,VSS) < v(VDDA,VSS) ?
+ flag_drive_ua*1u : 0) : -v(FOFF,VSS)/100
Cfon FON VSS 10f
Cfoff FOFF VSS 10f
Bq VDDA VSS i = flag_iq_ua*1u
Cleg LEG GB {flag_leg_ff*1f}
Cvout VOUT GB {flag_vout_ff*1f}
.ends flag

* BLOCK
* Both high-side switches are the swp cell of swp_mos.spice. A gate is low for the window from
* steady_on_ps to steady_off_ps of every carrier period (leg B half a period later) and at VDDD
* otherwise, or at VDDD throughout while steady_gates is 0. The low side connects the lower leg
* to VSS through 1 Ohm. The decap of 100 nF holds VOUT within a few mV of its initial condition
* over a short run. A flag of leg X rises once a period, early in it, while the leg's TD code is
* below steady_td_x (FON) or its end code TD + PW is above steady_stop_x (FOFF). Every flag stays
* at VSS while steady_flags is 0, and at VDDA while it is 2.
.subckt rect144 RFP RFN VOUT VCAP VDDA VDDD VSS TD_A3 TD_A2 TD_A1 TD_A0 TD_B3 TD_B2 TD_B1 TD_B0
+ PW_A3 PW_A2 PW_A1 PW_A0 PW_B3 PW_B2 PW_B1 PW_B0 FON_A FON_B FOFF_A FOFF_B
XswpA RFP GA VOUT VSS swp
XswpB RFN GB VOUT VSS swp
Vwin_a win_a VSS pulse(0 1 {(steady_on_ps - 5)*1p} 10p 10p {(steady_off_ps - steady_on_ps - 10)*1p} {1/fc})
Vwin_b win_b VSS pulse(0 1 {(steady_on_ps - 5)*1p + 0.5/fc} 10p 10p {(steady_off_ps - steady_on_ps - 10)*1p} {1/fc})
Bga GA VSS v = v(VDDD,VSS) * (1 - steady_gates*v(win_a,VSS))
Bgb GB VSS v = v(VDDD,VSS) * (1 - steady_gates*v(win_b,VSS))
Blow_p RFP VSS i = v(RFP,VSS) * 0.5 * (1 + tanh((v(RFN,VSS) - v(RFP,VSS)) / 50m))
Blow_n RFN VSS i = v(RFN,VSS) * 0.5 * (1 + tanh((v(RFP,VSS) - v(RFN,VSS)) / 50m))
Cdecap VCAP VSS 100n
Bq VDDA VSS i = steady_iq_ua*1u

* Flags from the codes
Vtick tick VSS pulse(0 1 {0.1/fc} 10p 10p {0.2/fc} {1/fc})
Btd_a td_a VSS v = 8*(v(TD_A3,VSS) > 1) + 4*(v(TD_A2,VSS) > 1) + 2*(v(TD_A1,VSS) > 1) + (v(TD_A0,VSS) > 1)
Btd_b td_b VSS v = 8*(v(TD_B3,VSS) > 1) + 4*(v(TD_B2,VSS) > 1) + 2*(v(TD_B1,VSS) > 1) + (v(TD_B0,VSS) > 1)
Bstop_a stop_a VSS v = v(td_a,VSS) + 8*(v(PW_A3,VSS) > 1) + 4*(v(PW_A2,VSS) > 1) + 2*(v(PW_A1,VSS) > 1)
+ + (v(PW_A0,VSS) > 1)
Bstop_b stop_b VSS v = v(td_b,VSS) + 8*(v(PW_B3,VSS) > 1) + 4*(v(PW_B2,VSS) > 1) + 2*(v(PW_B1,VSS) > 1)
+ + (v(PW_B0,VSS) > 1)
Bfon_a FON_A VSS v = (steady_flags > 1.5 || (steady_flags > 0.5 && v(tick,VSS) > 0.5
+ && v(td_a,VSS) < steady_td_a - 0.5)) ? v(VDDA,VSS) : 0
Bfon_b FON_B VSS v = (steady_flags > 1.5 || (steady_flags > 0.5 && v(tick,VSS) > 0.5
+ && v(td_b,VSS) < steady_td_b - 0.5)) ? v(VDDA,VSS) : 0
Bfoff_a FOFF_A VSS v = (steady_flags > 1.5 || (steady_flags > 0.5 && v(tick,VSS) > 0.5
+ && v(stop_a,VSS) > steady_stop_a + 0.5)) ? v(VDDA,VSS) : 0
Bfoff_b FOFF_B VSS v = (steady_flags > 1.5 || (steady_flags > 0.5 && v(tick,VSS) > 0.5
+ && v(stop_b,VSS) > steady_stop_b + 0.5)) ? v(VDDA,VSS) : 0
.ends rect144
