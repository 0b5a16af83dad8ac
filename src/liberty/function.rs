// Liberty function expressions

use std::fmt;

use crate::{Error, Result};

/// A parsed pin function. Precedence follows OpenSTA, from loosest to tightest: `|` and `+`,
/// then `&`, `*` and a space, then `^`, then `!` and the postfix `'`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Constant(bool),
    Variable(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, assignment: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Constant(value) => *value,
            Expr::Variable(name) => assignment(name),
            Expr::Not(inner) => !inner.eval(assignment),
            Expr::And(left, right) => left.eval(assignment) && right.eval(assignment),
            Expr::Or(left, right) => left.eval(assignment) || right.eval(assignment),
            Expr::Xor(left, right) => left.eval(assignment) != right.eval(assignment),
        }
    }

    /// Variable names, sorted and without repeats.
    pub fn variables(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect_variables(&mut names);
        names.sort();
        names.dedup();
        names
    }

    fn collect_variables(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Variable(name) => names.push(name.clone()),
            Expr::Not(inner) => inner.collect_variables(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect_variables(names);
                right.collect_variables(names);
            }
        }
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Expr::Constant(value) => write!(f, "{}", u8::from(*value)),
            Expr::Variable(name) => f.write_str(name),
            Expr::Not(inner) => write!(f, "!({inner})"),
            Expr::And(left, right) => write!(f, "({left}&{right})"),
            Expr::Or(left, right) => write!(f, "({left}|{right})"),
            Expr::Xor(left, right) => write!(f, "({left}^{right})"),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match c {
            ' ' | '\t' => {}
            '!' => tokens.push(Token::Not),
            '\'' => tokens.push(Token::Prime),
            '&' | '*' => tokens.push(Token::And),
            '|' | '+' => tokens.push(Token::Or),
            '^' => tokens.push(Token::Xor),
            '(' => tokens.push(Token::Open),
            ')' => tokens.push(Token::Close),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i;
                while i + 1 < chars.len() && is_name_char(chars[i + 1]) {
                    i += 1;
                }
                let word: String = chars[start..=i].iter().collect();
                if c.is_ascii_digit() {
                    match word.as_str() {
                        "0" => tokens.push(Token::Constant(false)),
                        "1" => tokens.push(Token::Constant(true)),
                        _ => {
                            return Err(Error::new(format!(
                                "function '{text}': '{word}' is neither a pin name nor 0 or 1"
                            )));
                        }
                    }
                } else {
                    tokens.push(Token::Name(word));
                }
            }
            other => {
                return Err(Error::new(format!(
                    "function '{text}': unexpected character '{other}' at {i}"
                )));
            }
        }
        i += 1;
    }
    Ok(tokens)
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']'
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<Token>,
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn fail(&self, what: &str) -> Error {
        let found = match self.peek() {
            Some(token) => format!("{token:?}"),
            None => "end of expression".to_string(),
        };
        Error::new(format!("function '{}': {what}, found {found}", self.text))
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            let right = self.and()?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    // A term that starts right after another term is joined to it by AND, as a space is.
    fn and(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => break,
            }
            let right = self.xor()?;
            left = Expr::And(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            let right = self.unary()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            let inner = self.unary()?;
            return Ok(Expr::Not(Box::new(inner)));
        }

        let mut expr = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }

    fn primary(&mut self) -> Result<Expr> {
        match self.peek().cloned() {
            Some(Token::Name(name)) => {
                self.position += 1;
                Ok(Expr::Variable(name))
            }
            Some(Token::Constant(value)) => {
                self.position += 1;
                Ok(Expr::Constant(value))
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(self.fail("expected ')'"));
                }
                self.position += 1;
                Ok(inner)
            }
            _ => Err(self.fail("expected a pin name, 0, 1, '!' or '('")),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr> {
    let tokens = tokenize(text)?;
    let mut parser = Parser {
        text,
        tokens,
        position: 0,
    };
    let expr = parser.or()?;
    if parser.position != parser.tokens.len() {
        return Err(parser.fail("unexpected text after the expression"));
    }
    Ok(expr)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn truth_table(expr: &Expr, names: &[&str]) -> Vec<bool> {
        (0..1usize << names.len())
            .map(|bits| {
                let lookup = |name: &str| {
                    let at = names
                        .iter()
                        .position(|n| *n == name)
                        .expect("unknown variable");
                    bits >> (names.len() - 1 - at) & 1 == 1
                };
                expr.eval(&lookup)
            })
            .collect()
    }

    #[test]
    fn operators_and_spellings_agree() {
        println!("comparing spellings of one function");
        let names = ["A", "B", "C"];
        let reference = truth_table(&parse("!((A&B)|C)").unwrap(), &names);
        for text in [
            "!(A*B+C)",
            "(A B + C)'",
            "!(A B|C)",
            "((A&B)|C)'",
            "!(A&B) & !C",
        ] {
            let expr = parse(text).unwrap();
            assert_eq!(
                truth_table(&expr, &names),
                reference,
                "{text} parsed as {expr}"
            );
        }
    }

    #[test]
    fn precedence_follows_opensta() {
        println!("checking OR < AND < XOR < NOT");
        let names = ["A", "B", "C"];
        let check = |text: &str, explicit: &str| {
            let got = truth_table(&parse(text).unwrap(), &names);
            let want = truth_table(&parse(explicit).unwrap(), &names);
            assert_eq!(got, want, "{text} against {explicit}");
        };
        check("A|B&C", "A|(B&C)");
        check("A&B|C", "(A&B)|C");
        check("A&B^C", "A&(B^C)");
        check("A^B|C", "(A^B)|C");
        check("!A&B", "(!A)&B");
        check("A'B", "(!A)&B");
        check("A B'' C", "A&B&C");
    }

    #[test]
    fn constants_and_kit_functions() {
        println!("evaluating constants and kit functions");
        assert!(parse("1").unwrap().eval(&|_| false));
        assert!(!parse("0").unwrap().eval(&|_| true));
        assert!(parse("A | 1").unwrap().eval(&|_| false));

        let mux = parse("(!A0&!S) | (!A1&S)").unwrap();
        assert_eq!(mux.variables(), vec!["A0", "A1", "S"]);
        assert_eq!(
            truth_table(&mux, &["S", "A0", "A1"]),
            vec![true, true, false, false, true, false, true, false]
        );

        let a21oi = parse("(!A1&!B1) | (!A2&!B1)").unwrap();
        assert_eq!(a21oi.variables(), vec!["A1", "A2", "B1"]);
        let bus = parse("D[0] ^ D[1]").unwrap();
        assert_eq!(bus.variables(), vec!["D[0]", "D[1]"]);
    }

    #[test]
    fn garbled_functions_fail() {
        println!("rejecting garbled functions");
        for text in [
            "", "   ", "A &", "& A", "(A|B", "A|B)", "A||B", "A ! ", "()", "A # B", "2", "01",
            "A^", "'A", "A=B",
        ] {
            let result = parse(text);
            assert!(result.is_err(), "'{text}' parsed as {:?}", result);
        }
    }
}
