// -----------------------------------------------------------------------------
// function.rs : Liberty boolean functions evaluated
// -----------------------------------------------------------------------------

use crate::error::{Error, Result};

/// The value of Liberty function `text` with each name at its level in `levels`. Operators are
/// ! and ' (not), * and & (and), + and | (or), ^ (exclusive or) and parentheses; a name that
/// `levels` does not hold is an error.
pub fn evaluate(text: &str, levels: &[(&str, bool)]) -> Result<bool> {
    let tokens = tokens(text)?;
    let mut parser = Parser { tokens: &tokens, at: 0, levels, text };
    let value = parser.or()?;
    if parser.at != tokens.len() {
        return Err(parser.fail("text after the end of the expression"));
    }
    Ok(value)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
    Constant(bool),
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut found = Vec::new();
    let mut characters = text.chars().peekable();
    while let Some(&character) = characters.peek() {
        match character {
            ' ' | '\t' => {
                characters.next();
            }
            '!' => found.push(next(&mut characters, Token::Not)),
            '\'' => found.push(next(&mut characters, Token::Prime)),
            '*' | '&' => found.push(next(&mut characters, Token::And)),
            '+' | '|' => found.push(next(&mut characters, Token::Or)),
            '^' => found.push(next(&mut characters, Token::Xor)),
            '(' => found.push(next(&mut characters, Token::Open)),
            ')' => found.push(next(&mut characters, Token::Close)),
            '0' | '1' => found.push(next(&mut characters, Token::Constant(character == '1'))),
            _ if character.is_ascii_alphabetic() || character == '_' => {
                let mut name = String::new();
                while let Some(&part) = characters.peek() {
                    if part.is_ascii_alphanumeric() || part == '_' {
                        name.push(part);
                        characters.next();
                    } else {
                        break;
                    }
                }
                found.push(Token::Name(name));
            }
            _ => return Err(Error::Bench(format!("function \"{text}\": character {character:?} is not Liberty's"))),
        }
    }
    Ok(found)
}

fn next(characters: &mut std::iter::Peekable<std::str::Chars>, token: Token) -> Token {
    characters.next();
    token
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
    levels: &'a [(&'a str, bool)],
    text: &'a str,
}

impl Parser<'_> {
    fn fail(&self, what: &str) -> Error {
        Error::Bench(format!("function \"{}\": {what}", self.text))
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<bool> {
        let mut value = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            value |= self.xor()?;
        }
        Ok(value)
    }

    fn xor(&mut self) -> Result<bool> {
        let mut value = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            value ^= self.and()?;
        }
        Ok(value)
    }

    // a space between two terms is an and, as in "A B"
    fn and(&mut self) -> Result<bool> {
        let mut value = self.not()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.at += 1;
                    value &= self.not()?;
                }
                Some(Token::Name(_) | Token::Not | Token::Open | Token::Constant(_)) => value &= self.not()?,
                _ => return Ok(value),
            }
        }
    }

    fn not(&mut self) -> Result<bool> {
        if self.peek() == Some(&Token::Not) {
            self.at += 1;
            return Ok(!self.not()?);
        }
        let mut value = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            value = !value;
        }
        Ok(value)
    }

    fn primary(&mut self) -> Result<bool> {
        let token = self.peek().cloned().ok_or_else(|| self.fail("ends where a term is expected"))?;
        self.at += 1;
        match token {
            Token::Name(name) => self.levels.iter().find(|(known, _)| *known == name).map(|(_, level)| *level).ok_or_else(|| self.fail(&format!("{name} has no level"))),
            Token::Constant(value) => Ok(value),
            Token::Open => {
                let value = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(self.fail("a parenthesis is not closed"));
                }
                self.at += 1;
                Ok(value)
            }
            _ => Err(self.fail("an operator stands where a term is expected")),
        }
    }
}

/// Every assignment of `names`, the first name the slowest to change.
pub fn assignments<'a>(names: &[&'a str]) -> Vec<Vec<(&'a str, bool)>> {
    (0..1usize << names.len()).map(|bits| names.iter().enumerate().map(|(k, name)| (*name, bits >> (names.len() - 1 - k) & 1 == 1)).collect()).collect()
}

#[cfg(test)]
mod tests {
    use crate::liberty::function::*;

    const SCAN: &str = "(!D * !SE) + (!D * !SI) + (SE * !SI)";

    #[test]
    fn the_scan_next_state_is_the_inverse_of_the_selected_input() {
        for levels in assignments(&["D", "SE", "SI"]) {
            let level = |name: &str| levels.iter().find(|(known, _)| *known == name).unwrap().1;
            let selected = if level("SE") { level("SI") } else { level("D") };
            assert_eq!(evaluate(SCAN, &levels).unwrap(), !selected, "{levels:?}");
        }
    }

    #[test]
    fn operators_bind_as_liberty_has_them() {
        let levels = [("A", true), ("B", false), ("C", true)];
        assert!(evaluate("A + B * C", &levels).unwrap());
        assert!(!evaluate("(A + B) * !C", &levels).unwrap());
        assert!(!evaluate("A ^ C", &levels).unwrap());
        assert!(evaluate("A B' C", &levels).unwrap());
        assert!(evaluate("!(B | 0) & 1", &levels).unwrap());
        assert!(!evaluate("!!B", &levels).unwrap());
    }

    #[test]
    fn a_garbled_function_or_a_name_with_no_level_fails() {
        let levels = [("A", true)];
        for text in ["A *", "(A", "A)", "A # A", "* A", "", "B"] {
            assert!(evaluate(text, &levels).is_err(), "{text}");
        }
    }

    #[test]
    fn assignments_run_through_every_level() {
        let found = assignments(&["A", "B"]);
        assert_eq!(found, vec![vec![("A", false), ("B", false)], vec![("A", false), ("B", true)], vec![("A", true), ("B", false)], vec![("A", true), ("B", true)]]);
    }
}
