use std::collections::BTreeMap;
use std::path::PathBuf;

use powrix::kit::{self, layers, rules, Kit, KitError, Layer};

fn kit_from_env() -> Kit {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2");
    Kit::open_in(kit::KIT_NAME, Some(&PathBuf::from(root))).expect("opening ihp-sg13g2 under PDK_ROOT")
}

fn tech_params(kit: &Kit) -> serde_json::Map<String, serde_json::Value> {
    let text = std::fs::read_to_string(kit.tech_json()).expect("reading sg13g2_tech.json");
    let json: serde_json::Value = serde_json::from_str(&text).expect("parsing sg13g2_tech.json");
    json["techParams"].as_object().expect("techParams in sg13g2_tech.json").clone()
}

/// A number, or a string such as "0.45u", in um.
fn um_of(value: &serde_json::Value) -> f64 {
    match value {
        serde_json::Value::Number(n) => n.as_f64().unwrap(),
        serde_json::Value::String(s) => s.trim_end_matches('u').parse().unwrap_or_else(|_| panic!("value {s}")),
        other => panic!("unexpected value {other}"),
    }
}

// ERRORS

#[test]
fn unknown_kit_is_named() {
    let err = Kit::open_in("nokit", Some(&PathBuf::from("."))).unwrap_err();
    assert!(matches!(err, KitError::UnknownKit(_)));
    let text = err.to_string();
    assert!(text.contains("nokit") && text.contains("ihp-sg13g2"), "{text}");
}

#[test]
fn missing_pdk_root_fails() {
    let err = Kit::open_in(kit::KIT_NAME, None).unwrap_err();
    assert!(matches!(err, KitError::NoPdkRoot));
    assert!(err.to_string().contains("PDK_ROOT"));
}

#[test]
fn pdk_root_without_the_kit_names_the_missing_path() {
    let dir = tempfile::tempdir().unwrap();
    let err = Kit::open_in(kit::KIT_NAME, Some(dir.path())).unwrap_err();
    let expected = dir.path().join("ihp-sg13g2/libs.tech/klayout");
    match &err {
        KitError::Missing(path) => assert_eq!(path, &expected),
        other => panic!("expected a missing path, got {other}"),
    }
    assert!(err.to_string().contains(&expected.display().to_string()));
}

#[test]
fn unknown_device_names_the_known_ones() {
    let text = kit::device("sg13_lv_nmos").unwrap_err().to_string();
    assert!(text.contains("sg13_lv_nmos"), "{text}");
    assert!(text.contains("sg13_hv_nmos") && text.contains("sg13_hv_pmos"), "{text}");
}

#[test]
fn unknown_corner_names_the_sections() {
    let text = kit::corner_section("mos_sf").unwrap_err().to_string();
    assert!(text.contains("mos_sf"), "{text}");
    for section in kit::MOS_CORNERS {
        assert!(text.contains(section), "{text}");
    }
    assert!(kit::corner_section("").is_err());
}

#[test]
fn corners_by_short_and_full_name() {
    assert_eq!(kit::corner_section("tt").unwrap(), "mos_tt");
    assert_eq!(kit::corner_section("mos_ff").unwrap(), "mos_ff");
}

// FACTS AGAINST THE KIT

#[test]
fn kit_opens_from_pdk_root() {
    let kit = kit_from_env();
    assert!(kit.tech_json().is_file());
    assert!(kit.spiceinit().is_file());
}

#[test]
fn corner_sections_exist_in_the_corner_lib() {
    let kit = kit_from_env();
    let text = std::fs::read_to_string(kit.corner_lib()).unwrap();
    let sections: Vec<String> = text
        .lines()
        .filter_map(|l| l.trim().strip_prefix(".LIB ").or_else(|| l.trim().strip_prefix(".lib ")))
        .map(|s| s.trim().to_string())
        .collect();
    for section in kit::MOS_CORNERS {
        assert!(sections.iter().any(|s| s == section), "{section} not in {sections:?}");
    }
}

/// The techParams value of a rule; the kit spells some names in another case there (MIM.a as Mim_a).
fn param<'a>(params: &'a serde_json::Map<String, serde_json::Value>, rule: &str) -> &'a serde_json::Value {
    let key = rule.replace('.', "_");
    params
        .get(&key)
        .or_else(|| params.iter().find(|(k, _)| k.eq_ignore_ascii_case(&key)).map(|(_, v)| v))
        .unwrap_or_else(|| panic!("{rule} ({key}) not in techParams"))
}

#[test]
fn rules_equal_the_kit_tech_params() {
    let params = tech_params(&kit_from_env());
    for rule in rules::ALL {
        let value = param(&params, rule.name);
        assert!((um_of(value) - rule.um).abs() < 1e-9, "{}: powrix {} um, kit {value}", rule.name, rule.um);
    }
    for rule in rules::AREAS {
        let value = param(&params, rule.name);
        assert!((um_of(value) - rule.um2).abs() < 1e-9, "{}: powrix {} um2, kit {value}", rule.name, rule.um2);
    }
}

#[test]
fn rule_names_are_unique() {
    let mut seen = std::collections::BTreeSet::new();
    for name in rules::ALL.iter().map(|r| r.name).chain(rules::AREAS.iter().map(|r| r.name)) {
        assert!(seen.insert(name), "{name} listed twice");
    }
}

#[test]
fn device_limits_equal_the_kit_tech_params() {
    let params = tech_params(&kit_from_env());
    for (model, pcell) in [("sg13_hv_nmos", "nmosHV"), ("sg13_hv_pmos", "pmosHV")] {
        let facts = kit::device(model).unwrap();
        assert_eq!(facts.pcell, pcell);
        let min_l = um_of(&params[&format!("{pcell}_minL")]);
        let min_w = um_of(&params[&format!("{pcell}_minW")]);
        assert!((facts.min_l_um - min_l).abs() < 1e-9, "{model}: min L {} against {min_l}", facts.min_l_um);
        assert!((facts.min_w_um - min_w).abs() < 1e-9, "{model}: min W {} against {min_w}", facts.min_w_um);
    }
}

#[test]
fn layers_equal_the_kit_lyp() {
    let kit = kit_from_env();
    let text = std::fs::read_to_string(kit.klayout_path().join("tech/sg13g2.lyp")).expect("reading sg13g2.lyp");

    // name.purpose -> layer/datatype of every <properties> block
    let mut lyp = BTreeMap::new();
    for block in text.split("<properties>").skip(1) {
        let field = |tag: &str| {
            let start = block.find(&format!("<{tag}>"))? + tag.len() + 2;
            let end = start + block[start..].find(&format!("</{tag}>"))?;
            Some(block[start..end].trim().to_string())
        };
        let (Some(name), Some(source)) = (field("name"), field("source")) else { continue };
        let pair = source.split('@').next().unwrap().to_string();
        let (layer, datatype) = pair.split_once('/').unwrap_or_else(|| panic!("source {source} of {name}"));
        lyp.insert(name, Layer { layer: layer.parse().unwrap(), datatype: datatype.parse().unwrap() });
    }

    let expected: [(Layer, &str); 22] = [
        (layers::ACTIV, "Activ.drawing"),
        (layers::ACTIV_PIN, "Activ.pin"),
        (layers::GATPOLY, "GatPoly.drawing"),
        (layers::GATPOLY_PIN, "GatPoly.pin"),
        (layers::CONT, "Cont.drawing"),
        (layers::NSD, "nSD.drawing"),
        (layers::METAL1, "Metal1.drawing"),
        (layers::METAL1_PIN, "Metal1.pin"),
        (layers::METAL1_TEXT, "Metal1.text"),
        (layers::METAL2, "Metal2.drawing"),
        (layers::METAL2_PIN, "Metal2.pin"),
        (layers::METAL2_TEXT, "Metal2.text"),
        (layers::PSD, "pSD.drawing"),
        (layers::VIA1, "Via1.drawing"),
        (layers::THICKGATEOX, "ThickGateOx.drawing"),
        (layers::VIA2, "Via2.drawing"),
        (layers::METAL3, "Metal3.drawing"),
        (layers::METAL3_PIN, "Metal3.pin"),
        (layers::METAL3_TEXT, "Metal3.text"),
        (layers::NWELL, "NWell.drawing"),
        (layers::TEXT, "TEXT.drawing"),
        (layers::PR_BOUNDARY, "prBoundary.boundary"),
    ];
    for (layer, name) in expected {
        let found = lyp.get(name).unwrap_or_else(|| panic!("{name} not in sg13g2.lyp"));
        assert_eq!(*found, layer, "{name}");
    }
}
