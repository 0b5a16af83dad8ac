// Design review covering tests

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

struct Row {
    id: String,
    line: usize,
    covered_by: String,
}

struct Table {
    line: usize,
    header_rows: Option<String>,
    widths: Option<usize>,
    rows: Vec<(usize, Vec<String>)>,
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The "covered by" cell of every row of every list-table in an RST document. The header row
/// gives the table's columns and must end in "covered by", and every row must hold as many cells.
fn rows(text: &str) -> Result<Vec<Row>, String> {
    let mut found = Vec::new();
    let mut table: Option<Table> = None;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;

        // Open a table
        if line.starts_with(".. list-table::") {
            if let Some(done) = table.take() {
                found.extend(finish(done)?);
            }
            table = Some(Table { line: number, header_rows: None, widths: None, rows: Vec::new() });
            continue;
        }

        // Refuse a row outside a table, which a stray line inside one would leave unread
        let Some(open) = table.as_mut() else {
            if line.trim_start().starts_with("* - ") {
                return Err(format!("line {number}: a list-table row outside a list-table"));
            }
            continue;
        };
        if line.trim().is_empty() {
            continue;
        }

        // Close the table at the first line indented less than its rows
        let indent = line.len() - line.trim_start_matches(' ').len();
        if indent < 3 {
            found.extend(finish(table.take().unwrap())?);
            continue;
        }

        // Read options, rows, cells and continued cells
        let rest = &line[indent..];
        if indent == 3 && rest.starts_with(':') && open.rows.is_empty() {
            if let Some(value) = rest.strip_prefix(":header-rows:") {
                open.header_rows = Some(value.trim().to_string());
            } else if let Some(value) = rest.strip_prefix(":widths:") {
                open.widths = Some(value.split_whitespace().count());
            }
        } else if indent == 3 && (rest == "* -" || rest.starts_with("* - ")) {
            open.rows.push((number, vec![rest[3..].trim().to_string()]));
        } else if indent == 5 && (rest == "-" || rest.starts_with("- ")) && !open.rows.is_empty() {
            open.rows.last_mut().unwrap().1.push(rest[1..].trim().to_string());
        } else if indent >= 7 && !open.rows.is_empty() {
            let cell = open.rows.last_mut().unwrap().1.last_mut().unwrap();
            cell.push(' ');
            cell.push_str(rest.trim());
        } else {
            return Err(format!("line {number}: cannot parse {line:?} in the list-table at line {}", open.line));
        }
    }
    if let Some(done) = table.take() {
        found.extend(finish(done)?);
    }

    if found.is_empty() {
        return Err("no list-table rows found".to_string());
    }
    Ok(found)
}

fn finish(table: Table) -> Result<Vec<Row>, String> {
    let at = table.line;

    // Check the header
    if table.header_rows.as_deref() != Some("1") {
        return Err(format!("list-table at line {at}: it must have :header-rows: 1"));
    }
    let Some((_, header)) = table.rows.first() else {
        return Err(format!("list-table at line {at}: it has no rows"));
    };
    if header.last().map(String::as_str) != Some("covered by") {
        return Err(format!("list-table at line {at}: its header {header:?} does not end in \"covered by\""));
    }
    let columns = header.len();
    if table.widths.is_some_and(|widths| widths != columns) {
        return Err(format!(
            "list-table at line {at}: its widths give {} columns and its header {columns}",
            table.widths.unwrap()
        ));
    }
    if table.rows.len() < 2 {
        return Err(format!("list-table at line {at}: it has a header and no rows"));
    }

    // Take the last cell of each row
    let mut found = Vec::new();
    for (line, cells) in &table.rows[1..] {
        let id = &cells[0];
        if cells.len() != columns {
            return Err(format!("row {id} (line {line}): it has {} cells, its table's header {columns}", cells.len()));
        }
        let covered_by = cells.last().unwrap();
        if covered_by.is_empty() {
            return Err(format!("row {id} (line {line}): its covered-by cell is empty"));
        }
        found.push(Row { id: id.clone(), line: *line, covered_by: covered_by.clone() });
    }
    Ok(found)
}

/// The double-backquoted tokens of a cell that look like test names
fn test_names_in(cell: &str) -> Result<Vec<String>, String> {
    let parts: Vec<&str> = cell.split("``").collect();
    if parts.len() % 2 == 0 {
        return Err(format!("unclosed double backquote in {cell:?}"));
    }
    Ok(parts
        .iter()
        .skip(1)
        .step_by(2)
        .filter(|token| {
            token.contains('_') && token.chars().all(|char| char.is_ascii_lowercase() || char.is_ascii_digit() || char == '_')
        })
        .map(|token| token.to_string())
        .collect())
}

/// Names of the functions marked #[test] in Rust source, allowing other attributes and comments
/// between the mark and the function
fn rust_tests(source: &str) -> Vec<String> {
    let mut names = Vec::new();
    for (start, _) in source.match_indices("#[test]") {
        let mut rest = &source[start + "#[test]".len()..];

        // Skip attributes and comments
        loop {
            rest = rest.trim_start();
            if rest.starts_with("#[") {
                match attribute_end(rest) {
                    Some(end) => rest = &rest[end..],
                    None => break,
                }
            } else if rest.starts_with("//") {
                rest = rest.split_once('\n').map_or("", |(_, after)| after);
            } else {
                break;
            }
        }

        // Take the function's name
        if let Some(after) = rest.strip_prefix("fn ") {
            let name: String = after.chars().take_while(|char| char.is_alphanumeric() || *char == '_').collect();
            if !name.is_empty() {
                names.push(name);
            }
        }
    }
    names
}

/// The length of the attribute that opens the text, with brackets inside its strings passed over
fn attribute_end(text: &str) -> Option<usize> {
    let mut depth = 0;
    let mut in_string = false;
    let mut escaped = false;
    for (at, char) in text.char_indices() {
        if in_string {
            if escaped {
                escaped = false;
            } else if char == '\\' {
                escaped = true;
            } else if char == '"' {
                in_string = false;
            }
            continue;
        }
        match char {
            '"' => in_string = true,
            '[' => depth += 1,
            ']' => {
                depth -= 1;
                if depth == 0 {
                    return Some(at + 1);
                }
            }
            _ => {}
        }
    }
    None
}

fn python_tests(source: &str) -> Vec<String> {
    source
        .lines()
        .filter_map(|line| line.trim_start().strip_prefix("def "))
        .filter_map(|rest| rest.split_once('('))
        .map(|(name, _)| name.trim().to_string())
        .collect()
}

fn files_under(folder: &Path, found: &mut Vec<PathBuf>) -> Result<(), String> {
    let entries = std::fs::read_dir(folder).map_err(|error| format!("cannot read {}: {error}", folder.display()))?;
    for entry in entries {
        let path = entry.map_err(|error| format!("cannot read {}: {error}", folder.display()))?.path();
        if path.is_dir() {
            files_under(&path, found)?;
        } else {
            found.push(path);
        }
    }
    Ok(())
}

/// Every #[test] function under src/ and tests/ and every def in scripts/test_*.py
fn tree_tests(root: &Path) -> Result<BTreeSet<String>, String> {
    let mut names = BTreeSet::new();
    let read = |path: &Path| std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()));

    // Read Rust tests
    let mut rust = Vec::new();
    files_under(&root.join("src"), &mut rust)?;
    files_under(&root.join("tests"), &mut rust)?;
    for path in rust.iter().filter(|path| path.extension().is_some_and(|ext| ext == "rs")) {
        names.extend(rust_tests(&read(path)?));
    }

    // Read Python tests
    let mut scripts = Vec::new();
    files_under(&root.join("scripts"), &mut scripts)?;
    for path in &scripts {
        let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
        if name.starts_with("test_") && name.ends_with(".py") {
            names.extend(python_tests(&read(path)?));
        }
    }

    if names.is_empty() {
        return Err(format!("no test functions found under {}", root.display()));
    }
    Ok(names)
}

/// Every test name in a covered-by cell must be a known test. Returns how many names were checked.
fn check(text: &str, known: &BTreeSet<String>) -> Result<usize, String> {
    let mut checked = 0;
    let mut missing = Vec::new();
    for row in rows(text)? {
        let names = test_names_in(&row.covered_by).map_err(|error| format!("row {} (line {}): {error}", row.id, row.line))?;
        for name in names {
            let found = known.contains(&name);
            println!("row {}: {name} {}", row.id, if found { "found" } else { "MISSING" });
            if !found {
                missing.push(format!("row {} (line {}): {name} is no test", row.id, row.line));
            }
            checked += 1;
        }
    }
    if missing.is_empty() { Ok(checked) } else { Err(missing.join("\n")) }
}

fn known(names: &[&str]) -> BTreeSet<String> {
    names.iter().map(|name| name.to_string()).collect()
}

const HEADER: &str = ".. list-table::\n   :header-rows: 1\n   :widths: 6 30 8 30 26\n\n   * - id\n     - failing case\n     - severity\n     - fix in Pinor\n     - covered by\n";

#[test]
fn design_review_names_only_tests_that_exist() {
    println!("reading the test functions of the tree");
    let names = tree_tests(root()).unwrap();
    println!("{} test functions found", names.len());

    println!("checking the covered-by cells of the design review");
    let text = std::fs::read_to_string(root().join("doc/design_review.rst")).unwrap();
    let checked = check(&text, &names).unwrap_or_else(|error| panic!("stale test names in the design review:\n{error}"));
    println!("{checked} test names checked");
    assert!(checked > 0);
}

#[test]
fn name_that_is_no_test_fails() {
    println!("checking a row that names a test that does not exist");
    let text = format!(
        "{HEADER}   * - X1\n     - a case\n     - low\n     - a fix\n     - ``kit::netlist`` tests ``real_test`` and\n       ``no_such_test``, ``signoff/pending``, ``pinor:probe:classes`` and ``destroy``.\n"
    );
    let error = check(&text, &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("row X1") && error.contains("no_such_test"));
    assert!(!error.contains("real_test") && !error.contains("kit::netlist") && !error.contains("destroy"));

    println!("checking the same row once the test exists");
    assert_eq!(check(&text, &known(&["real_test", "no_such_test"])), Ok(2));
}

#[test]
fn row_missing_its_covered_by_cell_fails() {
    println!("checking a row of four cells in a table of five");
    let text = format!("{HEADER}   * - X1\n     - a case\n     - low\n     - a fix\n     - ``real_test``\n   * - X2\n     - a case\n     - low\n     - a fix\n");
    let error = check(&text, &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("row X2") && error.contains("4 cells"));

    println!("checking a row with an empty covered-by cell");
    let text = format!("{HEADER}   * - X3\n     - a case\n     - low\n     - a fix\n     -\n");
    let error = check(&text, &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("row X3") && error.contains("empty"));
}

#[test]
fn garbled_tables_fail() {
    println!("checking an empty document");
    let error = check("", &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("no list-table rows"));

    println!("checking a document without tables");
    assert!(check("Design review\n=============\n\nNothing here.\n", &known(&["real_test"])).is_err());

    println!("checking a table whose header does not end in covered by");
    let text = ".. list-table::\n   :header-rows: 1\n\n   * - id\n     - failing case\n   * - X1\n     - ``real_test``\n";
    let error = check(text, &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("covered by"));

    println!("checking a table without a header row");
    let text = ".. list-table::\n\n   * - X1\n     - ``real_test``\n";
    assert!(check(text, &known(&["real_test"])).is_err());

    println!("checking a table with an unparsed line");
    let text = format!("{HEADER}   * - X1\n     - a case\n    stray text\n     - low\n     - a fix\n     - ``real_test``\n");
    let error = check(&text, &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("cannot parse") && error.contains("stray text"));

    println!("checking a table broken by a line at the margin");
    let text = format!("{HEADER}   * - X1\n     - a case\n     - low\n     - a fix\n     - ``real_test``\nstray text\n   * - X2\n     - a case\n     - low\n     - a fix\n     - ``no_such_test``\n");
    let error = check(&text, &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("line 16") && error.contains("outside a list-table"));

    println!("checking widths that disagree with the header");
    let text = HEADER.replace("6 30 8 30 26", "6 30 30 26") + "   * - X1\n     - a\n     - b\n     - c\n     - ``real_test``\n";
    assert!(check(&text, &known(&["real_test"])).is_err());

    println!("checking an unclosed double backquote");
    let text = format!("{HEADER}   * - X1\n     - a case\n     - low\n     - a fix\n     - ``real_test\n");
    let error = check(&text, &known(&["real_test"])).unwrap_err();
    println!("{error}");
    assert!(error.contains("row X1") && error.contains("unclosed"));
}

#[test]
fn tests_are_found_after_other_attributes_only() {
    println!("reading test names from Rust source");
    let source = "#[test]\nfn plain_case() {}\n\n#[test]\n#[should_panic(expected = \"[x]\")]\n// a comment\nfn marked_case() {}\n\nfn helper_case() {}\n";
    assert_eq!(rust_tests(source), ["plain_case", "marked_case"]);

    println!("reading test names from Python source");
    let source = "def write(data):\n    pass\n\n\ndef check_case(what):\n    pass\nname = 'def not_a_case('\n";
    assert_eq!(python_tests(source), ["write", "check_case"]);
}
