use std::fmt::Write;

use anyhow::{bail, Context, Result};

use super::{CornerDevices, Evaluation, Sizing};
use crate::design::{ControlPrediction, Design, Prediction};
use crate::spec::Spec;

/// The predictions of each corner, at the block's operating point and at the sw bench's bias.
pub fn predictions(spec: &Spec, sizing: &Sizing, devices: &[CornerDevices]) -> Result<Vec<Prediction>> {
    let mut out = Vec::new();
    for (k, ((corner, e), d)) in sizing.corners.iter().zip(&sizing.evaluations).zip(devices).enumerate() {
        let s = &e.settled;
        let control = match &sizing.control {
            Some(c) => {
                let (loop_, bench) = (&c.corners[k], &c.bench[k]);
                Some(ControlPrediction {
                    td_code: loop_.td_settled(),
                    pw_code: loop_.pw_settled(),
                    cmp_od_mv: spec.cmp.overdrive_mv,
                    cmp_delay_ps: 1e12 * bench.cmp_delay_s,
                    cmp_trip_mv: 1e3 * bench.cmp_trip_v,
                    td_ps: 1e12 * bench.td_s,
                    tp_ps: 1e12 * bench.tp_s,
                    bias_ua: 1e6 * bench.bias_vdda_a,
                    vdda_ua: 1e6 * loop_.vdda_a,
                    vddd_ua: 1e6 * loop_.vddd_a,
                })
            }
            None => None,
        };
        let ibias_ua = control.as_ref().map_or(spec.budget.vdda_ua, |c| c.vdda_ua);
        out.push(Prediction {
            corner: corner.name.clone(),
            mos: corner.mos,
            vout_v: s.vout_v,
            pce_pct: s.pce_pct,
            vce: s.vce,
            ripple_mv: 1e3 * s.ripple_v,
            ibias_ua,
            qrev_pct: s.qrev_pct,
            idrv_ua: 1e6 * s.i_drive_a,
            switch_path_pct: s.switch_path_pct(),
            ron_n_ohm: d.switch_n.ron_ohm(sizing.sizes.nmos_w_um, corner.vdd_v)?,
            ron_p_ohm: d.switch_p.ron_ohm(sizing.sizes.pmos_w_um, corner.vdd_v)?,
            qg_p_pc: 1e12 * d.switch_p.gate_charge(sizing.sizes.pmos_w_um, corner.vdd_v)?,
            control,
        });
    }
    Ok(out)
}

/// The .param file that the benches include: each prediction chosen by the corner's mos.
pub fn param_file(design: &Design) -> Result<String> {
    let p = &design.predictions;
    let by_mos = |mos: i32| -> Result<&Prediction> {
        let found: Vec<&Prediction> = p.iter().filter(|x| x.mos == mos).collect();
        match found[..] {
            [one] => Ok(one),
            [] => bail!("no corner with mos = {mos} was sized, so the benches could not pick a prediction there"),
            _ => bail!("{} corners have mos = {mos}, so a bench could not tell their predictions apart", found.len()),
        }
    };
    let (ss, tt, ff) = (by_mos(-1)?, by_mos(0)?, by_mos(1)?);
    let mut text = format!(
        "* Predictions of powrix size for {}, written with sized.json. The corner's mos picks them:\n\
         * -1 gives {}, 0 gives {}, +1 gives {}. The codes are -1, which no code can take, at any other mos.\n",
        design.block, ss.corner, tt.corner, ff.corner
    );
    let figures: [(&str, fn(&Prediction) -> f64); 11] = [
        ("ron_n_ohm", |x| x.ron_n_ohm),
        ("ron_p_ohm", |x| x.ron_p_ohm),
        ("qg_p_pc", |x| x.qg_p_pc),
        ("vout_v", |x| x.vout_v),
        ("pce_pct", |x| x.pce_pct),
        ("vce", |x| x.vce),
        ("ripple_mv", |x| x.ripple_mv),
        ("ibias_ua", |x| x.ibias_ua),
        ("qrev_pct", |x| x.qrev_pct),
        ("idrv_ua", |x| x.idrv_ua),
        ("switch_path_pct", |x| x.switch_path_pct),
    ];
    for (name, f) in figures {
        writeln!(text, ".param pred_{name} = {{mos < 0 ? {:.6} : (mos > 0 ? {:.6} : {:.6})}}", f(ss), f(ff), f(tt)).unwrap();
    }

    let control = |x: &Prediction| -> Result<ControlPrediction> {
        x.control.clone().with_context(|| format!("corner {} has no prediction of the control; powrix size sizes it", x.corner))
    };
    let (ss, tt, ff) = (control(ss)?, control(tt)?, control(ff)?);

    // The benches' controllers start from the codes, so a mos without a corner of its own gets none
    let codes: [(&str, fn(&ControlPrediction) -> u32); 2] = [("td_code", |x| x.td_code), ("pw_code", |x| x.pw_code)];
    for (name, f) in codes {
        writeln!(text, ".param pred_{name} = {{mos == -1 ? {} : (mos == 0 ? {} : (mos == 1 ? {} : -1))}}", f(&ss), f(&tt), f(&ff)).unwrap();
    }

    let figures: [(&str, fn(&ControlPrediction) -> f64); 7] = [
        ("cmp_od_mv", |x| x.cmp_od_mv),
        ("cmp_delay_ps", |x| x.cmp_delay_ps),
        ("cmp_trip_mv", |x| x.cmp_trip_mv),
        ("td_ps", |x| x.td_ps),
        ("tp_ps", |x| x.tp_ps),
        ("bias_ua", |x| x.bias_ua),
        ("vddd_ua", |x| x.vddd_ua),
    ];
    for (name, f) in figures {
        writeln!(text, ".param pred_{name} = {{mos < 0 ? {:.6} : (mos > 0 ? {:.6} : {:.6})}}", f(&ss), f(&ff), f(&tt)).unwrap();
    }
    Ok(text)
}

/// Every searched point, one line each, with PCE and VCE at each corner.
pub fn points_csv(sizing: &Sizing) -> String {
    let mut text = String::from("nmos_w_um,pmos_w_um,stages");
    for c in &sizing.corners {
        write!(text, ",pce_pct_{0},vce_{0}", c.name).unwrap();
    }
    text.push_str(",worst_pce_pct,worst_vce\n");
    for c in &sizing.candidates {
        write!(text, "{},{},{}", c.sizes.nmos_w_um, c.sizes.pmos_w_um, c.sizes.stages).unwrap();
        for (p, v) in c.pce_pct.iter().zip(&c.vce) {
            write!(text, ",{p:.3},{v:.5}").unwrap();
        }
        writeln!(text, ",{:.3},{:.5}", c.worst_pce_pct, c.worst_vce).unwrap();
    }
    text
}

fn row(text: &mut String, label: &str, values: impl IntoIterator<Item = String>, after: &str) {
    write!(text, "{label:<34}").unwrap();
    for v in values {
        write!(text, "{v:>9}").unwrap();
    }
    if !after.is_empty() {
        write!(text, "   {after}").unwrap();
    }
    text.push('\n');
}

fn worst_index(values: &[f64]) -> usize {
    (0..values.len()).min_by(|&a, &b| values[a].total_cmp(&values[b])).unwrap_or(0)
}

/// What size prints: the choice, the figures at each corner and where the input power goes.
pub fn text(spec: &Spec, sizing: &Sizing) -> String {
    let mut t = String::new();
    let s = &sizing.sizes;
    let names: Vec<String> = sizing.corners.iter().map(|c| c.name.clone()).collect();
    let evals = &sizing.evaluations;
    let stages: Vec<String> = sizing.chain.stages.iter().map(|x| format!("{}/{}", x.nmos_w_um, x.pmos_w_um)).collect();

    writeln!(t, "powrix size {}: {} points searched at {}", spec.block, sizing.candidates.len(), names.join(", ")).unwrap();
    writeln!(
        t,
        "chosen: swn 2 x {} um, swp {} um, drv in {} stages of taper {:.2} (NMOS/PMOS um: {})",
        s.nmos_w_um,
        s.pmos_w_um,
        stages.len(),
        sizing.chain.taper,
        stages.join(", ")
    )
    .unwrap();
    let b = &sizing.best;
    writeln!(
        t,
        "best worst-corner PCE {:.2} % at swn {} um, swp {} um, {} stages; the chosen point is the narrowest within {} points of it",
        b.worst_pce_pct, b.sizes.nmos_w_um, b.sizes.pmos_w_um, b.sizes.stages, spec.model.pce_tolerance_pts
    )
    .unwrap();
    for note in &sizing.notes {
        writeln!(t, "note: {note}").unwrap();
    }
    t.push('\n');

    let fig = |f: &dyn Fn(&Evaluation) -> f64, digits: usize| -> Vec<String> {
        evals.iter().map(|e| format!("{:.*}", digits, f(e))).collect()
    };
    let pce: Vec<f64> = evals.iter().map(|e| e.settled.pce_pct).collect();
    let vce: Vec<f64> = evals.iter().map(|e| e.settled.vce).collect();
    let wp = worst_index(&pce);
    let wv = worst_index(&vce);
    row(&mut t, "corner", names.clone(), "");
    row(&mut t, "VOUT V", fig(&|e| e.settled.vout_v, 3), "");
    row(&mut t, "PCE %", fig(&|e| e.settled.pce_pct, 2), &format!("row >= 60; worst {} with {:+.2} points", names[wp], pce[wp] - 60.0));
    row(
        &mut t,
        "VCE",
        fig(&|e| e.settled.vce, 4),
        &format!("row >= 0.85, size keeps {}; worst {} with {:+.4}", spec.model.vce_min, names[wv], vce[wv] - 0.85),
    );
    row(&mut t, "ripple mV", fig(&|e| 1e3 * e.settled.ripple_v, 1), "row <= 100");
    let (vdda, logic): (Vec<f64>, Vec<f64>) = match &sizing.control {
        Some(c) => c.corners.iter().map(|x| (x.vdda_a, x.vddd_a)).unzip(),
        None => evals.iter().map(|_| (spec.budget.vdda_ua * 1e-6, spec.budget.logic_ua * 1e-6)).unzip(),
    };
    let source = if sizing.control.is_some() { "the control's, as sized below" } else { "the budget's, as the control is not sized" };
    row(&mut t, "ibias uA", vdda.iter().map(|x| format!("{:.1}", 1e6 * x)), &format!("row <= 100; {source}"));
    row(&mut t, "qrev % (edges as settled)", fig(&|e| e.settled.qrev_pct, 2), "row <= 5");
    row(&mut t, "drive current uA (both drv)", fig(&|e| 1e6 * e.settled.i_drive_a, 1), "");
    row(&mut t, "swp gate fall / rise ps", fig(&|e| 1e12 * e.gate_fall_s, 0), "");
    row(&mut t, "", fig(&|e| 1e12 * e.gate_rise_s, 0), "");
    row(&mut t, "Ron swn / swp Ohm at VOUT", fig(&|e| e.ron_n_ohm, 2), "");
    row(&mut t, "", fig(&|e| e.ron_p_ohm, 2), "");
    t.push('\n');

    row(&mut t, "share of the input power, %", names.clone(), "budget at the worst corner");
    let share = |f: &dyn Fn(&super::Settled) -> f64| -> Vec<String> {
        evals.iter().map(|e| format!("{:.2}", e.settled.share_pct(f(&e.settled)))).collect()
    };
    row(&mut t, "load (PCE)", share(&|x| x.p_load_w), "");
    row(&mut t, "swp channels", share(&|x| x.p_swp_w), "");
    row(&mut t, "swn", share(&|x| x.p_swn_w), "");
    row(&mut t, "off path (drain-to-well)", share(&|x| x.p_off_path_w), "");
    row(&mut t, "swp gates", share(&|x| x.p_gate_w), "");
    row(&mut t, "drv chains", share(&|x| x.p_chain_w), "");
    let path: Vec<f64> = evals.iter().map(|e| e.settled.switch_path_pct() + e.settled.share_pct(e.settled.p_gate_w + e.settled.p_chain_w)).collect();
    let wpath = (0..path.len()).max_by(|&a, &b| path[a].total_cmp(&path[b])).unwrap_or(0);
    row(
        &mut t,
        "switch path and gate drive",
        path.iter().map(|x| format!("{x:.2}")),
        &format!("{} ({} {:.2})", spec.budget.switch_and_drive_pct, names[wpath], path[wpath]),
    );
    row(
        &mut t,
        "VDDA",
        evals.iter().zip(&vdda).map(|(e, i)| format!("{:.2}", e.settled.share_pct(i * e.settled.vout_v))),
        &format!("{} uA", spec.budget.vdda_ua),
    );
    row(
        &mut t,
        "logic",
        evals.iter().zip(&logic).map(|(e, i)| format!("{:.2}", e.settled.share_pct(i * e.settled.vout_v))),
        &format!("{} uA", spec.budget.logic_ua),
    );
    let timing: Vec<f64> = evals.iter().zip(&sizing.ideal).map(|(e, i)| i.settled.pce_pct - e.settled.pce_pct).collect();
    row(
        &mut t,
        "timing (PCE points lost to edges)",
        timing.iter().map(|x| format!("{x:.2}")),
        &format!("{} (turn-on {:+} ns, turn-off {:+} ns from the crossings)", spec.budget.timing_pct, spec.model.turn_on_late_ns, spec.model.turn_off_late_ns),
    );
    t.push('\n');

    writeln!(t, "swn halved to 2 x {} um (fault halve_nmos_switch):", s.nmos_w_um / 2.0).unwrap();
    row(&mut t, "PCE % / change in points", sizing.halved_nmos.iter().map(|e| format!("{:.2}", e.settled.pce_pct)), "");
    row(&mut t, "", sizing.halved_nmos.iter().zip(evals).map(|(h, e)| format!("{:+.2}", h.settled.pce_pct - e.settled.pce_pct)), "");
    row(&mut t, "VCE / change", sizing.halved_nmos.iter().map(|e| format!("{:.4}", e.settled.vce)), "");
    row(&mut t, "", sizing.halved_nmos.iter().zip(evals).map(|(h, e)| format!("{:+.4}", h.settled.vce - e.settled.vce)), "");
    t.push('\n');

    writeln!(t, "swp halved to {} um on each leg, drv unchanged (fault halve_pmos_switch):", s.pmos_w_um / 2.0).unwrap();
    row(&mut t, "PCE % / change in points", sizing.halved_pmos.iter().map(|e| format!("{:.2}", e.settled.pce_pct)), "");
    row(&mut t, "", sizing.halved_pmos.iter().zip(evals).map(|(h, e)| format!("{:+.2}", h.settled.pce_pct - e.settled.pce_pct)), "");
    row(&mut t, "VCE / change", sizing.halved_pmos.iter().map(|e| format!("{:.4}", e.settled.vce)), "");
    row(&mut t, "", sizing.halved_pmos.iter().zip(evals).map(|(h, e)| format!("{:+.4}", h.settled.vce - e.settled.vce)), "");
    t.push('\n');

    if let Some(control) = &sizing.control {
        control_text(&mut t, spec, control);
    }

    writeln!(t, "qrev % with the turn-off late by (the turn-on as settled):").unwrap();
    if let Some(first) = sizing.late_off.first() {
        for (k, (late_ns, _)) in first.iter().enumerate() {
            row(&mut t, &format!("{late_ns} ns"), sizing.late_off.iter().map(|c| format!("{:.2}", c[k].1)), "");
        }
    }
    t
}

/// The control's choice and its figures at each corner.
fn control_text(t: &mut String, spec: &Spec, control: &super::control::ControlSizing) {
    let c = &control.choice;
    let e = &control.corners;
    let c_starved = &control.starved;
    let names: Vec<String> = e.iter().map(|x| x.corner.clone()).collect();
    writeln!(
        t,
        "control: rppd {} um, comparator sink {} units, t_d fixed capacitor {} um, t_pw fixed capacitor {} um",
        c.rppd_l_um, c.signal_units, c.td_fixed_w_um, c.pw_fixed_w_um
    )
    .unwrap();
    row(t, "corner", names, "");
    let fig = |f: &dyn Fn(&super::control::ControlCorner) -> f64, digits: usize| -> Vec<String> {
        e.iter().map(|x| format!("{:.*}", digits, f(x))).collect()
    };
    row(t, "bias unit uA", fig(&|x| 1e6 * x.bias.unit_a, 2), &format!("spec {} uA", spec.bias.unit_ua));
    row(
        t,
        "bias saturated from VDDA of V",
        fig(&|x| x.bias_headroom_v, 2),
        &format!("against the passive level of {} V; below it the unit current falls", spec.bias.passive_v),
    );
    row(t, "cmp trip mV (below VDDA)", fig(&|x| 1e3 * x.cmp.trip_v, 0), "");
    row(t, "cmp delay ps at the overdrive", fig(&|x| 1e12 * x.cmp_delay_s, 0), &format!("{} mV above the trip point", spec.cmp.overdrive_mv));
    row(t, "cmp decision ps after crossing", fig(&|x| 1e12 * x.cmp_decision_s, 0), "the leg's ramp in the block");
    row(t, "cmp limit ps", fig(&|x| 1e12 * x.cmp_limit_s, 0), "");
    row(t, "cmp release ps / limit ps", fig(&|x| 1e12 * x.cmp_release_s, 0), "after the leg falls");
    row(t, "", fig(&|x| 1e12 * x.cmp_release_limit_s, 0), "");
    row(t, "leg window ps / slope V/ns", fig(&|x| 1e12 * x.window_s, 0), "");
    row(t, "", fig(&|x| 1e-9 * x.slope_v_s, 2), "");
    row(t, "drv delay on / off ps", fig(&|x| 1e12 * x.drive_on_s, 0), "");
    row(t, "", fig(&|x| 1e12 * x.drive_off_s, 0), "");
    row(t, "t_d code 0 ps / step ps", fig(&|x| 1e12 * x.td.delay(0.0), 0), "");
    row(t, "", fig(&|x| 1e12 * x.td.step(), 1), &format!("step at most {} ns", spec.dly.step_max_ns));
    row(t, "t_pw code 0 ps / step ps", fig(&|x| 1e12 * x.pw.delay(0.0), 0), "");
    row(t, "", fig(&|x| 1e12 * x.pw.step(), 1), "");
    row(t, "TD settles at", fig(&|x| x.td_code, 1), &format!("{} codes to spare at each end", spec.dly.spare_codes));
    row(t, "PW settles at", fig(&|x| x.pw_code, 1), "");
    let starved = |f: &dyn Fn(&super::control::ControlCorner) -> f64, digits: usize| -> Vec<String> {
        c_starved.iter().map(|x| format!("{:.*}", digits, f(x))).collect()
    };
    let share = super::control::STARVED_TAIL_SHARE;
    row(t, "starved tail: cmp decision ps", starved(&|x| 1e12 * x.cmp_decision_s, 0), &format!("fault starve_comparator_tail, {share} of the sink"));
    row(t, "starved tail: cmp release ps", starved(&|x| 1e12 * x.cmp_release_s, 0), "against the limit above; a late release holds the latch");
    row(t, "starved tail: TD settles at", starved(&|x| x.td_code, 1), "below 0 the search clips and every row fails there");
    row(t, "VDDA uA (bias, cmp, flags)", fig(&|x| 1e6 * x.vdda_a, 1), &format!("budget {} uA, row <= 100", spec.budget.vdda_ua));
    row(t, "flags uA (both legs)", fig(&|x| 1e6 * x.flags_a, 1), &format!("an enable above {} point of the input", spec.flag.enable_above_pts));
    row(t, "FON samples after G's fall ps", fig(&|x| 1e12 * x.flags.on_lag_s, 0), "the flag bench's at tt_27");
    row(t, "FOFF samples after G's rise ps", fig(&|x| 1e12 * x.flags.off_lag_s, 0), "");
    row(t, "VDDD uA (lines, latches, gates)", fig(&|x| 1e6 * x.vddd_a, 1), &format!("budget {} uA", spec.budget.logic_ua));
    t.push('\n');
}

/// The cells of the block and how many of each it holds.
pub const BLOCK_CELLS: [(&str, u32); 7] = [("swn", 1), ("swp", 2), ("drv", 2), ("bias", 1), ("cmp", 2), ("dly", 2), ("flag", 2)];

/// The PSP instances that simulating the whole block creates (a multi-finger device is one):
/// through the top cell once the design holds it, else from the planned cells that it holds,
/// with the names of those it does not hold yet.
pub fn block_psp_count(design: &Design) -> Result<(u32, Vec<&'static str>)> {
    let missing: Vec<&'static str> = BLOCK_CELLS.iter().map(|(name, _)| *name).filter(|name| design.cells.iter().all(|c| c.name != *name)).collect();
    if design.cells.iter().any(|c| c.name == design.block) {
        return Ok((design.psp_count(&design.block)? as u32, missing));
    }
    let mut count = 0;
    for (name, copies) in BLOCK_CELLS {
        if !missing.contains(&name) {
            count += copies * design.psp_count(name)? as u32;
        }
    }
    Ok((count, missing))
}

/// Fails when the block would simulate more PSP instances than the ceiling.
pub fn check_psp(design: &Design) -> Result<()> {
    let (count, _) = block_psp_count(design)?;
    if count > PSP_CEILING {
        bail!("the block would simulate {count} PSP instances, above the ceiling of {PSP_CEILING}");
    }
    Ok(())
}

/// The count as size prints it, against the ceiling.
pub fn psp_text(design: &Design) -> Result<String> {
    let (count, missing) = block_psp_count(design)?;
    let mut t = format!("PSP instances of the block: {count} (ceiling {PSP_CEILING})");
    if !missing.is_empty() {
        write!(t, "; {} not sized yet", missing.join(", ")).unwrap();
    }
    t.push('\n');
    Ok(t)
}

/// The most PSP instances that the block may create in simulation.
pub const PSP_CEILING: u32 = 160;
