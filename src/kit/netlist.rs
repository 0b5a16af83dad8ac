// Kit transistor netlists

use std::path::Path;

use crate::Error;
use crate::kit::Library;

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub body: String,
    pub transistors: usize,
}

const MODEL_PREFIX: &str = "sky130_fd_pr__";
const FET_MODELS: &[&str] = &["nfet_", "pfet_", "special_nfet_", "special_pfet_"];

/// CDL keys that the sky130 device models read, kept on the instance.
const DEVICE_KEYS: &[&str] = &["w", "l", "m", "mult", "nf", "sa", "sb", "sd", "ad", "as", "pd", "ps"];

/// CDL keys that only describe layout.
const LAYOUT_KEYS: &[&str] = &["topography", "area", "perim"];

/// Join continuation lines and drop comments, keeping each statement's first line number.
fn statements(text: &str) -> Vec<(usize, String)> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+')
            && let Some((_, last)) = joined.last_mut()
        {
            last.push(' ');
            last.push_str(rest.trim());
            continue;
        }
        joined.push((index + 1, trimmed.to_string()));
    }
    joined
}

fn is_card(statement: &str, card: &str) -> bool {
    statement.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(card))
}

fn fet_model(model: &str) -> bool {
    let bare = model.strip_prefix(MODEL_PREFIX).unwrap_or(model);
    FET_MODELS.iter().any(|prefix| bare.starts_with(prefix))
}

/// Rewrite one CDL transistor as an instance of the kit's model subcircuit.
/// Returns the new line and how many transistors it stands for.
fn convert_device(statement: &str) -> crate::Result<(String, usize)> {
    let words: Vec<&str> = statement.split_whitespace().collect();
    if words.len() < 6 || !words[0].starts_with(['M', 'm']) {
        return Err(Error::new("transistor needs a name, four nodes and a model".to_string()));
    }
    let model = words[5];
    if !fet_model(model) || model.contains('=') {
        return Err(Error::new(format!("model '{model}' is not a sky130 transistor")));
    }
    let model = model.strip_prefix(MODEL_PREFIX).unwrap_or(model);

    // Keep model keys in file order and drop layout keys
    let mut kept: Vec<String> = Vec::new();
    let mut seen: Vec<String> = Vec::new();
    let mut multiplier = 1;
    for word in &words[6..] {
        let Some((key, value)) = word.split_once('=') else {
            return Err(Error::new(format!("'{word}' is not key=value")));
        };
        let key = key.to_ascii_lowercase();
        if value.is_empty() || seen.contains(&key) {
            return Err(Error::new(format!("device key '{key}' is empty or given twice")));
        }
        seen.push(key.clone());
        if LAYOUT_KEYS.contains(&key.as_str()) {
            continue;
        }
        if !DEVICE_KEYS.contains(&key.as_str()) {
            return Err(Error::new(format!("device key '{key}' is not understood")));
        }
        match key.as_str() {
            "m" => {
                multiplier = match value.parse::<f64>() {
                    Ok(count) if count >= 1.0 && count.fract() == 0.0 => count as usize,
                    _ => return Err(Error::new(format!("m={value} is not a whole number"))),
                };
            }
            // Keep sizes in microns like the hd SPICE, because a size in metres would be off by 1e6
            "w" | "l" => match value.parse::<f64>() {
                Ok(size) if size >= 1e-3 => {}
                _ => return Err(Error::new(format!("{key}={value} is not a size in microns"))),
            },
            _ => {}
        }
        kept.push(format!("{key}={value}"));
    }
    for key in ["w", "l"] {
        if !seen.iter().any(|found| found == key) {
            return Err(Error::new(format!("transistor has no {key}")));
        }
    }

    let nodes = words[1..5].join(" ");
    Ok((format!("X{} {nodes} {MODEL_PREFIX}{model} {}", words[0], kept.join(" ")), multiplier))
}

/// Check one hd SPICE instance and say how many transistors it holds.
fn check_instance(statement: &str) -> crate::Result<usize> {
    let words: Vec<&str> = statement.split_whitespace().collect();
    let Some(model) = words.iter().rev().find(|word| !word.contains('=')) else {
        return Err(Error::new("instance has no model".to_string()));
    };
    if words.len() < 3 || !model.starts_with(MODEL_PREFIX) {
        return Err(Error::new(format!("instance of '{model}' is not a kit device")));
    }
    Ok(usize::from(fet_model(model)))
}

fn find_in(text: &str, file: &str, lib: Library, cell: &str) -> crate::Result<Subckt> {
    let prefix = format!("{}__", lib.full());
    if !cell.starts_with(&prefix) {
        return Err(Error::new(format!("cell {cell} is not in {} (its name must begin with {prefix})", lib.full())));
    }

    let statements = statements(text);
    let mut starts = statements.iter().enumerate().filter(|(_, (_, statement))| {
        is_card(statement, ".subckt")
            && statement.split_whitespace().nth(1).is_some_and(|name| name.eq_ignore_ascii_case(cell))
    });
    let Some((start, (header_line, header))) = starts.next() else {
        return Err(Error::new(format!("{file}: no subckt {cell}")));
    };
    if let Some((_, (line, _))) = starts.next() {
        return Err(Error::new(format!("{file}:{line}: subckt {cell} is given again (first at line {header_line})")));
    }

    // Read the ports
    let mut words = header.split_whitespace().skip(1);
    let name = words.next().unwrap_or(cell).to_string();
    let ports: Vec<String> = words.map(str::to_string).collect();
    if let Some(port) = ports.iter().find(|port| port.contains('=')) {
        return Err(Error::new(format!("{file}:{header_line}: subckt parameter {port} is not understood")));
    }

    // Copy or convert devices up to .ends
    let mut body = format!(".subckt {name} {}\n", ports.join(" "));
    let mut transistors = 0;
    for (line, statement) in &statements[start + 1..] {
        let fail = |err: Error| Error::new(format!("{file}:{line}: {err}"));
        if is_card(statement, ".ends") {
            if let Some(closing) = statement.split_whitespace().nth(1)
                && !closing.eq_ignore_ascii_case(&name)
            {
                return Err(fail(Error::new(format!(".ends {closing} closes subckt {name}"))));
            }
            body.push_str(&format!(".ends {name}\n"));
            return Ok(Subckt { name, ports, body, transistors });
        }
        if is_card(statement, ".subckt") {
            return Err(Error::new(format!("{file}:{header_line}: subckt {name} has no .ends before line {line}")));
        }
        let first = statement.chars().next().unwrap_or(' ').to_ascii_lowercase();
        match (lib, first) {
            (Library::Hd, 'x') => {
                transistors += check_instance(statement).map_err(fail)?;
                body.push_str(statement);
            }
            (Library::Hdll, 'm') => {
                let (converted, count) = convert_device(statement).map_err(fail)?;
                transistors += count;
                body.push_str(&converted);
            }
            _ => return Err(fail(Error::new(format!("'{statement}' is not a device this reader converts")))),
        }
        body.push('\n');
    }
    Err(Error::new(format!("{file}:{header_line}: subckt {name} has no .ends")))
}

/// Find one cell's subckt in a kit netlist and make it ready for ngspice.
pub fn find(text: &str, lib: Library, cell: &str) -> crate::Result<Subckt> {
    find_in(text, &format!("{} netlist", lib.full()), lib, cell)
}

/// Read one cell's subckt from the kit's own SPICE (hd) or CDL (hdll).
pub fn load(lib: Library, pdk_root: &Path, cell: &str) -> crate::Result<Subckt> {
    let path = lib.netlist_path(pdk_root);
    let text =
        std::fs::read_to_string(&path).map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
    find_in(&text, &path.display().to_string(), lib, cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::pdk_root;
    use std::path::PathBuf;

    fn small_cdl() -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/small.cdl");
        std::fs::read_to_string(path).unwrap()
    }

    #[test]
    fn converter_keeps_model_keys_and_drops_layout_keys() {
        println!("converting a CDL line with every key");
        let line = "MMN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 nf=1 sa=0.265 sb=0.265 sd=0.28 \
                    ad=0.17 as=0.17 pd=1.82 ps=1.82 topography=normal area=0.063 perim=1.14";
        let (converted, count) = convert_device(line).unwrap();
        assert_eq!(
            converted,
            "XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 nf=1 sa=0.265 sb=0.265 sd=0.28 \
             ad=0.17 as=0.17 pd=1.82 ps=1.82"
        );
        assert_eq!(count, 2);

        let (converted, count) = convert_device("MMP0 Y A VPWR VPB pfet_01v8_hvt W=1.0 L=0.18").unwrap();
        assert_eq!(converted, "XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18");
        assert_eq!(count, 1);
    }

    #[test]
    fn converter_refuses_what_it_would_lose() {
        println!("refusing CDL lines that can't be converted");
        for (line, words) in [
            ("MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 nrd=0.3", "device key 'nrd' is not understood"),
            ("MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 trise=1", "device key 'trise' is not understood"),
            ("MMN0 Y A VGND VNB nfet_01v8 w=0.65 w=0.7 l=0.15", "given twice"),
            ("MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 sa", "'sa' is not key=value"),
            ("MMN0 Y A VGND VNB nfet_01v8 w=0.65", "transistor has no l"),
            ("MMN0 Y A VGND VNB nfet_01v8 w=6.5e-7 l=0.15", "w=6.5e-7 is not a size in microns"),
            ("MMN0 Y A VGND VNB nfet_01v8 m=1.5 w=0.65 l=0.15", "m=1.5 is not a whole number"),
            ("MMN0 Y A VGND VNB ndiode w=0.65 l=0.15", "model 'ndiode' is not a sky130 transistor"),
            ("MMN0 Y A VGND nfet_01v8 w=0.65 l=0.15", "model 'w=0.65' is not a sky130 transistor"),
        ] {
            let err = convert_device(line).unwrap_err();
            println!("  {err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    #[test]
    fn find_converts_a_small_cdl() {
        println!("finding a cell in a small CDL");
        let cell = find(&small_cdl(), Library::Hdll, "sky130_fd_sc_hdll__inv_9").unwrap();
        assert_eq!(cell.name, "sky130_fd_sc_hdll__inv_9");
        assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(cell.transistors, 5);
        assert_eq!(
            cell.body,
            ".subckt sky130_fd_sc_hdll__inv_9 A VGND VNB VPB VPWR Y\n\
             XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=3 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28\n\
             XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n\
             .ends sky130_fd_sc_hdll__inv_9\n"
        );
    }

    #[test]
    fn find_refuses_bad_cells_naming_the_line() {
        println!("refusing cells of a small CDL");
        let text = small_cdl();
        for (cell, words) in [
            ("sky130_fd_sc_hdll__inv_8", "no subckt sky130_fd_sc_hdll__inv_8"),
            ("sky130_fd_sc_hdll__diode_9", ":13: 'dI7 VNB DIODE ndiode m=1 area=0.4347 pj=2.64' is not a device"),
            ("sky130_fd_sc_hdll__open_9", ":16: subckt sky130_fd_sc_hdll__open_9 has no .ends before line 19"),
            ("sky130_fd_sc_hdll__twice_9", ":22: subckt sky130_fd_sc_hdll__twice_9 is given again (first at line 19)"),
            ("sky130_fd_sc_hdll__wrong_9", ":28: .ends sky130_fd_sc_hdll__other_9 closes"),
            ("sky130_fd_sc_hdll__metres_9", ":31: w=6.5e-07 is not a size in microns"),
        ] {
            let err = find(&text, Library::Hdll, cell).unwrap_err();
            println!("  {err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    #[test]
    fn find_refuses_the_other_kit() {
        let root = pdk_root().unwrap();
        println!("asking the hdll reader for an hd cell and the other way round");
        let hd_text = std::fs::read_to_string(Library::Hd.netlist_path(&root)).unwrap();
        assert!(find(&hd_text, Library::Hd, "sky130_fd_sc_hd__nand3_2").is_ok());
        let err = find(&hd_text, Library::Hdll, "sky130_fd_sc_hd__nand3_2").unwrap_err();
        assert!(err.message.contains("is not in sky130_fd_sc_hdll"), "{err}");
        let err = load(Library::Hdll, &root, "sky130_fd_sc_hd__nand3_2").unwrap_err();
        assert!(err.message.contains("is not in sky130_fd_sc_hdll"), "{err}");
        let err = load(Library::Hd, &root, "sky130_fd_sc_hdll__nand3_2").unwrap_err();
        assert!(err.message.contains("is not in sky130_fd_sc_hd "), "{err}");
        let err = find(&hd_text, Library::Hdll, "sky130_fd_sc_hdll__nand3_2").unwrap_err();
        assert!(err.message.contains("no subckt sky130_fd_sc_hdll__nand3_2"), "{err}");
    }

    #[test]
    fn load_reads_every_bench_cell_of_both_kits() {
        let root = pdk_root().unwrap();
        for lib in [Library::Hd, Library::Hdll] {
            for short in ["a21oi_4", "mux2i_1", "nand3_2", "o22ai_1", "ebufn_2", "dfrtp_1", "inv_1", "buf_1", "nand2_1"]
            {
                let cell = load(lib, &root, &lib.cell_name(short)).unwrap();
                println!("{lib} {short}: {} transistors, ports {}", cell.transistors, cell.ports.join(" "));
                assert!(cell.body.starts_with(&format!(".subckt {} ", cell.name)));
                assert!(cell.body.ends_with(&format!(".ends {}\n", cell.name)));
                assert!(!cell.body.contains("topography") && !cell.body.contains("area="));
                for port in ["VGND", "VNB", "VPB", "VPWR"] {
                    assert!(cell.ports.iter().any(|found| found == port), "{short} lacks {port}");
                }
            }
        }
        for short in ["nand3_2", "a21oi_4", "inv_1"] {
            let hd = load(Library::Hd, &root, &Library::Hd.cell_name(short)).unwrap();
            let hdll = load(Library::Hdll, &root, &Library::Hdll.cell_name(short)).unwrap();
            assert_eq!(hd.ports, hdll.ports, "{short}");
            assert_eq!(hd.transistors, hdll.transistors, "{short}");
        }
        let nand = load(Library::Hdll, &root, "sky130_fd_sc_hdll__nand3_2").unwrap();
        assert_eq!(nand.transistors, 12);
        assert!(nand.body.contains(
            "XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
        ));
    }
}
