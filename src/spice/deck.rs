// Deck template filling

use std::collections::BTreeMap;
use std::path::Path;

use crate::{Error, Result};

/// Values for one template, by placeholder name.
pub type Values = BTreeMap<&'static str, String>;

pub fn load_template(decks: &Path, name: &str) -> Result<String> {
    let path = decks.join(name);
    std::fs::read_to_string(&path)
        .map_err(|err| Error::new(format!("deck template {}: {err}", path.display())))
}

/// Replace every `{name}` of the template. A placeholder without a value, a value that the
/// template never uses, or an unclosed brace is an error, so that a deck is never run half filled.
pub fn fill(template: &str, values: &Values) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used = vec![false; values.len()];
    let keys: Vec<&&str> = values.keys().collect();
    let mut rest = template;

    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let after = &rest[open + 1..];
        let close = after
            .find('}')
            .ok_or_else(|| Error::new("deck template has an unclosed '{'".to_string()))?;
        let name = &after[..close];
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(Error::new(format!("deck template has a bad placeholder '{{{name}}}'")));
        }
        let position = keys
            .iter()
            .position(|key| **key == name)
            .ok_or_else(|| Error::new(format!("deck template placeholder '{{{name}}}' has no value")))?;
        used[position] = true;
        out.push_str(&values[name]);
        rest = &after[close + 1..];
    }
    out.push_str(rest);

    if let Some(position) = used.iter().position(|seen| !seen) {
        return Err(Error::new(format!("value '{}' is not used by the deck template", keys[position])));
    }
    Ok(out)
}

/// Format a number for a deck with enough digits for a 1 fs or 1 aF resolution.
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&'static str, &str)]) -> Values {
        pairs.iter().map(|(key, value)| (*key, value.to_string())).collect()
    }

    #[test]
    fn fills_every_placeholder() {
        let text = fill("v1 a 0 {vdd}\n.temp {temp}\n{vdd}", &values(&[("vdd", "1.8"), ("temp", "25")])).unwrap();
        assert_eq!(text, "v1 a 0 1.8\n.temp 25\n1.8");
    }

    #[test]
    fn missing_value_fails() {
        let err = fill("{vdd} {temp}", &values(&[("vdd", "1.8")])).unwrap_err();
        assert!(err.message.contains("temp"), "{err}");
    }

    #[test]
    fn unused_value_fails() {
        let err = fill("{vdd}", &values(&[("vdd", "1.8"), ("temp", "25")])).unwrap_err();
        assert!(err.message.contains("temp"), "{err}");
    }

    #[test]
    fn unclosed_or_garbled_placeholder_fails() {
        assert!(fill("{vdd", &values(&[("vdd", "1")])).is_err());
        assert!(fill("{v dd}", &values(&[("vdd", "1")])).is_err());
    }

    #[test]
    fn templates_alter_save_only_measured_nodes_and_destroy_plots() {
        let decks = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let table = load_template(&decks, "table.sp").unwrap();
        let point = load_template(&decks, "table_point.sp").unwrap();
        let capacitance = load_template(&decks, "capacitance_point.sp").unwrap();
        assert!(table.contains("save {saved}"), "table deck must save only its measured nodes");
        for text in [&point, &capacitance] {
            assert!(text.contains("alter @{input_source}[pwl]"), "points must change their input with alter");
            assert!(!text.contains("alterparam") && !text.contains("reset"), "points must not reload the circuit");
            assert!(text.contains("rusage trantime"), "points must print their transient time");
        }
        assert!(table.contains("set num_threads=1"), "table deck must run one thread");
        assert!(point.contains("destroy all"), "each point must destroy its plot");
        assert!(capacitance.contains("destroy all"), "the capacitance point must destroy its plot");
        assert!(!table.contains("save all"));
    }
}
