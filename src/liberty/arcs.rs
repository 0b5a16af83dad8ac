// Timing arcs by Boolean difference

use super::function;
use super::Sense;
use crate::{Error, Result};

/// Values of the side inputs of one arc, in the cell's pin order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SideState {
    pub values: Vec<(String, bool)>,
}

impl SideState {
    pub fn is_empty(&self) -> bool {
        self.values.is_empty()
    }

    /// The `when` expression, such as "!A1&A2". A state without side inputs gives an empty
    /// string and its arc is written without `when`.
    pub fn when(&self) -> String {
        self.values
            .iter()
            .map(|(name, value)| {
                if *value {
                    name.clone()
                } else {
                    format!("!{name}")
                }
            })
            .collect::<Vec<_>>()
            .join("&")
    }

    /// The `sdf_cond` string, such as "A1 == 1'b0 && A2 == 1'b1".
    pub fn sdf_cond(&self) -> String {
        self.values
            .iter()
            .map(|(name, value)| format!("{name} == 1'b{}", u8::from(*value)))
            .collect::<Vec<_>>()
            .join(" && ")
    }
}

/// All arcs from one input to one output. Every state is one conditional arc with its own
/// sense, and `sense` is that of the unconditional arc.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArcSpec {
    pub input: String,
    pub output: String,
    pub states: Vec<(SideState, Sense)>,
    pub sense: Sense,
}

/// Finds, for every input that the function uses, the side-input states in which the output
/// follows that input. Side inputs are the other inputs of the function in the order of
/// `inputs`. A cell input that the function does not use (the enable of a three-state
/// output) is left out of the states, because the output never depends on it through this
/// function.
pub fn derive(inputs: &[String], output: &str, function: &str) -> Result<Vec<ArcSpec>> {
    let expr = function::parse(function)
        .map_err(|err| Error::new(format!("output {output}: {}", err.message)))?;

    // Check pin names
    for (at, name) in inputs.iter().enumerate() {
        if inputs[..at].contains(name) {
            return Err(Error::new(format!(
                "output {output}: input {name} is listed twice"
            )));
        }
        if name == output {
            return Err(Error::new(format!(
                "output {output} is also listed as an input"
            )));
        }
    }
    let used = expr.variables();
    if let Some(unknown) = used.iter().find(|name| !inputs.contains(name)) {
        return Err(Error::new(format!(
            "output {output}: function '{function}' uses {unknown}, which is not an input of the cell"
        )));
    }
    let function_inputs: Vec<&String> = inputs.iter().filter(|name| used.contains(name)).collect();

    let mut specs = Vec::new();
    for input in &function_inputs {
        let side: Vec<&String> = function_inputs
            .iter()
            .copied()
            .filter(|name| name != input)
            .collect();

        // Walk side states with the first side input as the most significant bit
        let mut states = Vec::new();
        for bits in 0..1usize << side.len() {
            let values: Vec<(String, bool)> = side
                .iter()
                .enumerate()
                .map(|(at, name)| ((*name).clone(), bits >> (side.len() - 1 - at) & 1 == 1))
                .collect();
            let evaluate = |input_value: bool| {
                expr.eval(&|name: &str| {
                    if name == input.as_str() {
                        input_value
                    } else {
                        values
                            .iter()
                            .find(|(side_name, _)| side_name == name)
                            .map(|(_, v)| *v)
                            .unwrap_or(false)
                    }
                })
            };
            let low = evaluate(false);
            let high = evaluate(true);
            if low != high {
                let sense = if high {
                    Sense::Positive
                } else {
                    Sense::Negative
                };
                states.push((SideState { values }, sense));
            }
        }

        // Inputs that appear in the text but never change the output give no arc
        if states.is_empty() {
            continue;
        }
        let first = states[0].1;
        let sense = if states.iter().all(|(_, s)| *s == first) {
            first
        } else {
            Sense::NonUnate
        };
        specs.push(ArcSpec {
            input: (*input).clone(),
            output: output.to_string(),
            states,
            sense,
        });
    }
    Ok(specs)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn whens(spec: &ArcSpec) -> Vec<String> {
        spec.states.iter().map(|(state, _)| state.when()).collect()
    }

    #[test]
    fn a21oi_4_states() {
        println!("deriving a21oi_4 arcs");
        let specs = derive(&names(&["A1", "A2", "B1"]), "Y", "(!A1&!B1) | (!A2&!B1)").unwrap();
        assert_eq!(
            specs.iter().map(|s| s.input.as_str()).collect::<Vec<_>>(),
            ["A1", "A2", "B1"]
        );

        assert_eq!(whens(&specs[0]), ["A2&!B1"]);
        assert_eq!(whens(&specs[1]), ["A1&!B1"]);
        assert_eq!(whens(&specs[2]), ["!A1&!A2", "!A1&A2", "A1&!A2"]);
        assert_eq!(specs[2].states[1].0.sdf_cond(), "A1 == 1'b0 && A2 == 1'b1");
        for spec in &specs {
            assert_eq!(spec.output, "Y");
            assert_eq!(spec.sense, Sense::Negative);
            assert!(
                spec.states
                    .iter()
                    .all(|(_, sense)| *sense == Sense::Negative)
            );
        }
    }

    #[test]
    fn nand3_2_one_state_each() {
        println!("deriving nand3_2 arcs");
        let specs = derive(&names(&["A", "B", "C"]), "Y", "!(A&B&C)").unwrap();
        assert_eq!(specs.len(), 3);
        assert_eq!(whens(&specs[0]), ["B&C"]);
        assert_eq!(whens(&specs[1]), ["A&C"]);
        assert_eq!(whens(&specs[2]), ["A&B"]);
        assert_eq!(specs[0].states[0].0.sdf_cond(), "B == 1'b1 && C == 1'b1");
        assert!(
            specs
                .iter()
                .all(|s| s.sense == Sense::Negative && s.states.len() == 1)
        );
    }

    #[test]
    fn mux2i_1_select_is_non_unate() {
        println!("deriving mux2i_1 arcs");
        let specs = derive(&names(&["A0", "A1", "S"]), "Y", "(!A0&!S) | (!A1&S)").unwrap();
        let select = specs.iter().find(|s| s.input == "S").unwrap();
        assert_eq!(select.sense, Sense::NonUnate);
        assert_eq!(
            select
                .states
                .iter()
                .map(|(st, se)| (st.when(), *se))
                .collect::<Vec<_>>(),
            [
                ("!A0&A1".to_string(), Sense::Negative),
                ("A0&!A1".to_string(), Sense::Positive)
            ]
        );
        assert_eq!(select.states[0].0.sdf_cond(), "A0 == 1'b0 && A1 == 1'b1");
        assert_eq!(select.states[1].0.sdf_cond(), "A0 == 1'b1 && A1 == 1'b0");
        let a0 = specs.iter().find(|s| s.input == "A0").unwrap();
        assert_eq!(whens(a0), ["!A1&!S", "A1&!S"]);
        assert_eq!(a0.sense, Sense::Negative);
        let a1 = specs.iter().find(|s| s.input == "A1").unwrap();
        assert_eq!(whens(a1), ["!A0&S", "A0&S"]);
        assert_eq!(a1.states[1].0.sdf_cond(), "A0 == 1'b1 && S == 1'b1");
        assert!(a0.states.iter().chain(&a1.states).all(|(_, sense)| *sense == Sense::Negative));
    }

    #[test]
    fn o22ai_1_three_states_each() {
        println!("deriving o22ai_1 arcs");
        let specs = derive(&names(&["A1", "A2", "B1", "B2"]), "Y", "(!B1&!B2) | (!A1&!A2)").unwrap();
        assert_eq!(specs.iter().map(|s| s.input.as_str()).collect::<Vec<_>>(), ["A1", "A2", "B1", "B2"]);
        assert_eq!(whens(&specs[0]), ["!A2&!B1&B2", "!A2&B1&!B2", "!A2&B1&B2"]);
        assert_eq!(whens(&specs[1]), ["!A1&!B1&B2", "!A1&B1&!B2", "!A1&B1&B2"]);
        assert_eq!(whens(&specs[2]), ["!A1&A2&!B2", "A1&!A2&!B2", "A1&A2&!B2"]);
        assert_eq!(whens(&specs[3]), ["!A1&A2&!B1", "A1&!A2&!B1", "A1&A2&!B1"]);
        assert_eq!(specs[2].states[0].0.sdf_cond(), "A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b0");
        println!("{} tables", specs.iter().map(|s| s.states.len()).sum::<usize>());
        assert_eq!(specs.iter().map(|s| s.states.len()).sum::<usize>(), 12);
        assert!(specs.iter().all(|s| s.sense == Sense::Negative && s.states.iter().all(|(_, sense)| *sense == Sense::Negative)));
    }

    #[test]
    fn single_input_and_unused_inputs() {
        println!("deriving inverter and three-state buffer arcs");
        let specs = derive(&names(&["A"]), "Y", "!A").unwrap();
        assert_eq!(specs.len(), 1);
        assert!(specs[0].states[0].0.is_empty());
        assert_eq!(specs[0].states[0].0.when(), "");
        assert_eq!(specs[0].sense, Sense::Negative);

        let specs = derive(&names(&["A", "TE_B"]), "Z", "A").unwrap();
        assert_eq!(specs.len(), 1);
        assert_eq!(specs[0].sense, Sense::Positive);
        assert!(specs[0].states[0].0.is_empty());

        let specs = derive(&names(&["A", "B"]), "X", "A | (B & !B)").unwrap();
        assert_eq!(
            specs.iter().map(|s| s.input.as_str()).collect::<Vec<_>>(),
            ["A"]
        );
    }

    #[test]
    fn bad_cells_fail() {
        println!("rejecting bad functions and pin lists");
        assert!(derive(&names(&["A", "B"]), "Y", "!(A&C)").is_err());
        assert!(derive(&names(&["A", "B"]), "Y", "!(A&").is_err());
        assert!(derive(&names(&["A", "A"]), "Y", "!A").is_err());
        assert!(derive(&names(&["A", "Y"]), "Y", "!A").is_err());
    }
}
