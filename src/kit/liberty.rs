// Liberty reader

use std::io::Read;
use std::path::Path;

use flate2::read::GzDecoder;
use nom::branch::alt;
use nom::bytes::complete::{escaped, is_not, tag, take_until, take_while, take_while1};
use nom::character::complete::{anychar, char, multispace1, space1};
use nom::combinator::{opt, recognize, value};
use nom::multi::{many0_count, separated_list0};
use nom::sequence::delimited;
use nom::{IResult, Parser};

use crate::Error;

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub items: Vec<Item>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    Simple { name: String, value: String, line: usize },
    Complex { name: String, args: Vec<String>, line: usize },
    Group(Group),
}

impl Group {
    /// First simple attribute of that name, without its quotes.
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.simple_all(name).next().map(|(value, _)| value)
    }

    /// Every simple attribute of that name with its line, in file order.
    pub fn simple_all<'a>(&'a self, name: &str) -> impl Iterator<Item = (&'a str, usize)> {
        self.items.iter().filter_map(move |item| match item {
            Item::Simple { name: found, value, line } if found == name => Some((value.as_str(), *line)),
            _ => None,
        })
    }

    /// Child groups of one kind, in file order.
    pub fn groups<'a>(&'a self, kind: &str) -> impl Iterator<Item = &'a Group> {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    /// First child group of one kind whose first argument is `arg`.
    pub fn group(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups(kind).find(|group| group.args.first().is_some_and(|first| first == arg))
    }

    /// Arguments of the first complex attribute of that name.
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex_all(name).next().map(|(args, _)| args)
    }

    /// Every complex attribute of that name with its line, in file order.
    pub fn complex_all<'a>(&'a self, name: &str) -> impl Iterator<Item = (&'a [String], usize)> {
        self.items.iter().filter_map(move |item| match item {
            Item::Complex { name: found, args, line } if found == name => Some((args.as_slice(), *line)),
            _ => None,
        })
    }
}

/// Read a Liberty file, gunzipping it when the name ends in .gz.
pub fn read(path: &Path) -> crate::Result<Group> {
    let file = std::fs::File::open(path).map_err(|err| Error::new(format!("cannot open {}: {err}", path.display())))?;
    let mut text = String::new();
    let outcome = if path.extension().is_some_and(|ext| ext == "gz") {
        GzDecoder::new(file).read_to_string(&mut text)
    } else {
        std::io::BufReader::new(file).read_to_string(&mut text)
    };
    outcome.map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
    parse(&text, &path.display().to_string())
}

/// Split a quoted number list such as "0.01, 0.023".
pub fn parse_floats(list: &str) -> crate::Result<Vec<f64>> {
    if list.trim().is_empty() {
        return Err(Error::new("empty number list".to_string()));
    }
    list.split(',')
        .map(|item| {
            let item = item.trim();
            match item.parse::<f64>() {
                Ok(number) if number.is_finite() => Ok(number),
                _ => Err(Error::new(format!("'{item}' in \"{list}\" is not a number"))),
            }
        })
        .collect()
}

struct Lines {
    breaks: Vec<usize>,
}

impl Lines {
    fn new(text: &str) -> Lines {
        let breaks = text.bytes().enumerate().filter(|&(_, byte)| byte == b'\n').map(|(at, _)| at).collect();
        Lines { breaks }
    }

    fn line(&self, offset: usize) -> usize {
        self.breaks.partition_point(|&at| at < offset) + 1
    }
}

type Parsed<'a, T> = IResult<&'a str, T>;

fn comment(input: &str) -> Parsed<'_, &str> {
    recognize((tag("/*"), take_until("*/"), tag("*/"))).parse(input)
}

fn continuation(input: &str) -> Parsed<'_, &str> {
    recognize((char('\\'), take_while(|c| c == ' ' || c == '\t' || c == '\r'), char('\n'))).parse(input)
}

/// Whitespace, comments and continuations across lines.
fn blank(input: &str) -> &str {
    let skipped: Parsed<'_, ()> = value((), many0_count(alt((multispace1, comment, continuation)))).parse(input);
    skipped.map_or(input, |(rest, _)| rest)
}

/// The same, but stopping at the end of the line.
fn inline_blank(input: &str) -> &str {
    let skipped: Parsed<'_, ()> = value((), many0_count(alt((space1, comment, continuation)))).parse(input);
    skipped.map_or(input, |(rest, _)| rest)
}

fn name(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.').parse(input)
}

fn quoted(input: &str) -> Parsed<'_, &str> {
    let body = escaped(is_not("\\\""), '\\', anychar);
    delimited(char('"'), opt(body), char('"')).map(|body| body.unwrap_or("")).parse(input)
}

fn bare_arg(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | '"' | '{' | '}' | ';' | '\\'))
        .parse(input)
}

fn bare_value(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !matches!(c, ';' | '{' | '}' | '"' | '(' | ')')).parse(input)
}

fn args(input: &str) -> Parsed<'_, Vec<&str>> {
    let separator = |input| -> Parsed<'_, char> {
        let input = blank(input);
        let (input, comma) = char(',').parse(input)?;
        Ok((blank(input), comma))
    };
    let (input, _) = char('(').parse(input)?;
    let (input, list) = separated_list0(separator, alt((quoted, bare_arg))).parse(blank(input))?;
    let (input, _) = char(')').parse(blank(input))?;
    Ok((input, list))
}

/// Close a statement with its semicolon, which may be left off at the end of a line.
fn statement_end(input: &str) -> Option<&str> {
    let input = inline_blank(input);
    if let Some(rest) = input.strip_prefix(';') {
        return Some(rest);
    }
    match input.chars().next() {
        None | Some('\n') | Some('\r') | Some('}') => Some(input),
        _ => None,
    }
}

/// Parse Liberty text into its top library group.
pub fn parse(text: &str, file: &str) -> crate::Result<Group> {
    let lines = Lines::new(text);
    let at = |rest: &str| lines.line(text.len() - rest.len());
    let fail = |rest: &str, message: String| Error::new(format!("{file}:{}: {message}", at(rest)));

    // Keep open groups on a stack rather than recursing, so nesting depth costs no call depth
    let mut stack: Vec<Group> = Vec::new();
    let mut rest = text;
    loop {
        rest = blank(rest);
        if rest.starts_with("/*") {
            return Err(fail(rest, "comment is never closed".to_string()));
        }

        // Close the innermost group
        if let Some(after) = rest.strip_prefix('}') {
            let Some(done) = stack.pop() else {
                return Err(fail(rest, "'}' without an open group".to_string()));
            };
            rest = after;
            match stack.last_mut() {
                Some(parent) => parent.items.push(Item::Group(done)),
                None => {
                    let trailing = blank(rest);
                    if !trailing.is_empty() {
                        return Err(fail(trailing, "text after the end of the library group".to_string()));
                    }
                    return Ok(done);
                }
            }
            continue;
        }

        if rest.is_empty() {
            return Err(match stack.last() {
                Some(open) => fail(rest, format!("file ends inside group {} opened at line {}", open.kind, open.line)),
                None => fail(rest, "no library group".to_string()),
            });
        }

        let start = rest;
        let line = at(start);
        let (after_name, key) =
            name(rest).map_err(|_| fail(start, "expected an attribute or group name".to_string()))?;
        let after_name = inline_blank(after_name);

        // Store a simple attribute
        if let Some(after_colon) = after_name.strip_prefix(':') {
            let after_colon = inline_blank(after_colon);
            let (after_value, found) = alt((quoted, bare_value))
                .parse(after_colon)
                .map_err(|_| fail(after_colon, format!("attribute {key} has no value")))?;
            rest = statement_end(after_value)
                .ok_or_else(|| fail(after_value, format!("expected ';' after attribute {key}")))?;
            let Some(parent) = stack.last_mut() else {
                return Err(fail(start, format!("attribute {key} outside the library group")));
            };
            parent.items.push(Item::Simple { name: key.to_string(), value: found.to_string(), line });
            continue;
        }

        if !after_name.starts_with('(') {
            return Err(fail(after_name, format!("expected ':' or '(' after {key}")));
        }
        let (after_args, list) = args(after_name).map_err(|err| match err {
            nom::Err::Error(inner) | nom::Err::Failure(inner) => {
                fail(inner.input, format!("bad argument list of {key}"))
            }
            nom::Err::Incomplete(_) => fail(after_name, format!("bad argument list of {key}")),
        })?;
        let list: Vec<String> = list.into_iter().map(str::to_string).collect();

        // Open a group
        if let Some(body) = blank(after_args).strip_prefix('{') {
            if stack.is_empty() && key != "library" {
                return Err(fail(start, format!("expected a library group, found {key}")));
            }
            stack.push(Group { kind: key.to_string(), args: list, line, items: Vec::new() });
            rest = body;
            continue;
        }

        // Store a complex attribute
        rest = statement_end(after_args)
            .ok_or_else(|| fail(after_args, format!("expected ';' or '{{' after {key}(...)")))?;
        let Some(parent) = stack.last_mut() else {
            return Err(fail(start, format!("attribute {key} outside the library group")));
        };
        parent.items.push(Item::Complex { name: key.to_string(), args: list, line });
    }
}

/// Each kit's tt Liberty, parsed once for all tests
#[cfg(test)]
pub(crate) fn kit_tt(library: crate::kit::Library) -> &'static (Group, String) {
    use std::sync::OnceLock;
    static HD: OnceLock<crate::Result<(Group, String)>> = OnceLock::new();
    static HDLL: OnceLock<crate::Result<(Group, String)>> = OnceLock::new();
    let slot = match library {
        crate::kit::Library::Hd => &HD,
        crate::kit::Library::Hdll => &HDLL,
    };
    let parsed = slot.get_or_init(|| {
        println!("parsing the {library} tt Liberty");
        let path = library.liberty_path(&crate::kit::pdk_root()?, "tt_025C_1v80");
        Ok((read(&path)?, path.display().to_string()))
    });
    match parsed {
        Ok(parsed) => parsed,
        Err(err) => panic!("{err}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Library, pdk_root};

    const SMALL: &str = r#"/* header */
library ("nokit") {
    define(def_sim_opt,library,string);
    time_unit : "1ns";
    default_wire_load_mode : top;
    revision : 1.0
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("nokit__inv") {
        area : 3.75 ; /* trailing */
        pin ("Y") {
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.02");
                    index_2("0.0005, 0.001");
                    values("1.0, 2.0", \
                           "3.0, 4.0");
                }
            }
        }
    }
}
"#;

    #[test]
    fn parses_small_library() {
        println!("parsing a small library");
        let lib = parse(SMALL, "small.lib").unwrap();
        assert_eq!(lib.kind, "library");
        assert_eq!(lib.args, vec!["nokit"]);
        assert_eq!(lib.line, 2);
        assert_eq!(lib.simple("time_unit"), Some("1ns"));
        assert_eq!(lib.simple("default_wire_load_mode"), Some("top"));
        assert_eq!(lib.simple("revision"), Some("1.0"));
        assert_eq!(lib.complex("capacitive_load_unit").unwrap(), ["1.0000000000", "pf"]);
        assert_eq!(lib.complex("define").unwrap(), ["def_sim_opt", "library", "string"]);
        assert_eq!(lib.simple_all("time_unit").collect::<Vec<_>>(), vec![("1ns", 4)]);

        let cell = lib.group("cell", "nokit__inv").unwrap();
        assert_eq!(cell.line, 13);
        assert_eq!(cell.simple("area"), Some("3.75"));
        let timing = cell.group("pin", "Y").unwrap().groups("timing").next().unwrap();
        assert!(timing.args.is_empty());
        let table = timing.group("cell_rise", "del_1_2_2").unwrap();
        assert_eq!(table.complex("values").unwrap(), ["1.0, 2.0", "3.0, 4.0"]);
        assert_eq!(lib.groups("lu_table_template").count(), 1);
        assert!(lib.group("cell", "nokit__buf").is_none());
    }

    #[test]
    fn parse_floats_reads_lists() {
        println!("splitting number lists");
        assert_eq!(parse_floats("0.01, 0.023").unwrap(), vec![0.01, 0.023]);
        assert_eq!(parse_floats("-1.5e-3").unwrap(), vec![-1.5e-3]);
        assert!(parse_floats("0.01, x").is_err());
        assert!(parse_floats("0.01,, 0.02").is_err());
        assert!(parse_floats("").is_err());
        assert!(parse_floats("nan").is_err());
    }

    fn fails_at(text: &str, line: usize) {
        let err = parse(text, "bad.lib").unwrap_err();
        println!("  {err}");
        assert!(err.message.starts_with(&format!("bad.lib:{line}: ")), "{err}");
    }

    #[test]
    fn garbled_liberty_fails_naming_the_line() {
        println!("rejecting garbled Liberty");
        fails_at("library (x) {\n  a : 1;\n  b : 2 c;\n}\n", 3);
        fails_at("library (x) {\n  a : 1;\n  cell (y) {\n    b : 2;\n", 5);
        fails_at("library (x) {\n  a : ;\n}\n", 2);
        fails_at("library (x) {\n  a (1, 2;\n}\n", 2);
        fails_at("library (x) {\n}\n}\n", 3);
        fails_at("library (x) {\n}\ncell (y) {\n}\n", 3);
        fails_at("cell (y) {\n}\n", 1);
        fails_at("library (x) {\n  /* open\n}\n", 2);
        fails_at("library (x) {\n  a : \"open;\n}\n", 2);
        fails_at("", 1);
        fails_at("time_unit : 1ns;\n", 1);
    }

    #[test]
    fn deep_nesting_does_not_recurse() {
        println!("parsing 100000 nested groups");
        let depth = 100_000;
        let mut text = String::from("library (x) {\n");
        for _ in 0..depth {
            text.push_str("g () {\n");
        }
        for _ in 0..depth {
            text.push_str("}\n");
        }
        text.push_str("}\n");
        let tree = parse(&text, "deep.lib").unwrap();
        let mut group = &tree;
        let mut levels = 0;
        while let Some(inner) = group.groups("g").next() {
            group = inner;
            levels += 1;
        }
        assert_eq!(levels, depth);
        // Drop the tree on a thread with a large stack, because the derived drop of nested groups recurses
        std::thread::Builder::new().stack_size(256 << 20).spawn(move || drop(tree)).unwrap().join().unwrap();
    }

    #[test]
    fn kit_liberty_parses_at_every_corner() {
        let root = pdk_root().unwrap();
        let files: Vec<(Library, &str)> = [Library::Hd, Library::Hdll]
            .into_iter()
            .flat_map(|lib| ["tt_025C_1v80", "ff_100C_1v95", "ss_n40C_1v44"].map(|corner| (lib, corner)))
            .collect();

        // Parse the six files side by side to keep the debug build quick
        std::thread::scope(|scope| {
            for (lib, corner) in &files {
                let path = lib.liberty_path(&root, corner);
                scope.spawn(move || {
                    let started = std::time::Instant::now();
                    let group = read(&path).unwrap();
                    let cells = group.groups("cell").count();
                    println!("{lib} {corner}: {cells} cells in {:.1} s", started.elapsed().as_secs_f64());
                    assert_eq!(group.args, vec![format!("{}__{corner}", lib.full())]);
                    assert!(cells > 300);
                });
            }
        });
    }

    #[test]
    fn missing_file_fails() {
        println!("reading a missing Liberty file");
        let path = std::env::temp_dir().join("pinor-no-such-file.lib");
        assert!(read(&path).is_err());
    }
}
