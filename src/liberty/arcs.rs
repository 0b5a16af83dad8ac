// Timing arcs by Boolean difference

use super::function;
use super::{FlipFlop, Sense};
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

/// What an arc measures: the output following its input, the input turning a three-state
/// output's driver on or off, a flip-flop's output taking its data on the clock's rising edge, or
/// its clear input forcing the output low.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
    RisingEdge,
    Clear,
}

impl ArcKind {
    pub fn timing_type(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable => "three_state_enable",
            ArcKind::Disable => "three_state_disable",
            ArcKind::RisingEdge => "rising_edge",
            ArcKind::Clear => "clear",
        }
    }

    pub const ALL: [ArcKind; 5] = [ArcKind::Combinational, ArcKind::Enable, ArcKind::Disable, ArcKind::RisingEdge, ArcKind::Clear];

    pub fn of_timing_type(name: &str) -> Option<ArcKind> {
        ArcKind::ALL.into_iter().find(|kind| kind.timing_type() == name)
    }

    /// Whether the arc's groups hold rise tables; a clear arc only moves its output low
    pub fn has_rise(self) -> bool {
        self != ArcKind::Clear
    }
}

/// All arcs from one input to one output. Every state is one conditional arc with its own
/// sense, and `sense` is that of the unconditional arc.
///
/// An enable or disable arc moves the output up in one transient and down in another, with the same
/// edge of its input. `levels` then holds the function inputs of the transient that gives cell_rise and
/// of the one that gives cell_fall, and the states hold the other inputs of the three_state
/// expression. An enable arc's rise (Z to 1) drives the output high, and a disable arc's rise (0 to
/// Z) starts from a low output.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArcSpec {
    pub input: String,
    pub output: String,
    pub states: Vec<(SideState, Sense)>,
    pub sense: Sense,
    pub kind: ArcKind,
    pub levels: Option<[Vec<(String, bool)>; 2]>,
    pub register: Option<Register>,
}

/// The inputs of a flip-flop that clear arcs and rising_edge arcs drive and hold: the clock, whose
/// rising edge loads the data, and the clear input with the level that clears the state.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Register {
    pub clock: String,
    pub data: String,
    pub clear: String,
    pub clear_high: bool,
}

impl Register {
    /// The level of the clear input that lets the flip-flop load its data
    pub fn released(&self) -> bool {
        !self.clear_high
    }
}

impl ArcSpec {
    /// Every input level that no state holds and that the arc's transients set for themselves
    pub fn edge_levels(&self, edge: usize) -> &[(String, bool)] {
        match &self.levels {
            Some(levels) => &levels[edge],
            None => &[],
        }
    }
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
            kind: ArcKind::Combinational,
            levels: None,
            register: None,
        });
    }
    Ok(specs)
}

/// Every assignment of the named inputs, the first name as the most significant bit.
fn assignments(names: &[String]) -> Vec<Vec<(String, bool)>> {
    (0..1usize << names.len())
        .map(|bits| names.iter().enumerate().map(|(at, name)| (name.clone(), bits >> (names.len() - 1 - at) & 1 == 1)).collect())
        .collect()
}

fn level_of(values: &[&[(String, bool)]], name: &str) -> bool {
    values.iter().flat_map(|list| list.iter()).find(|(known, _)| known == name).map(|(_, value)| *value).unwrap_or(false)
}

/// Arcs of a three-state output, whose driver is off while `three_state` is true. The function's
/// inputs get combinational arcs in every state that enables the driver, and each input of the
/// three_state expression gets an enable and a disable arc in every state of the expression's
/// other inputs in which it turns the driver on and off. The enable arc's sense is that of the
/// edge that turns the driver on, and the disable arc's the other.
///
/// The output of an enable or disable arc rises in one transient and falls in the other, so the
/// function must have one input that sets it; a function of several inputs is refused.
pub fn derive_three_state(inputs: &[String], output: &str, function: &str, three_state: &str) -> Result<Vec<ArcSpec>> {
    let fail = |message: String| Error::new(format!("output {output}: {message}"));
    let enable = function::parse(three_state).map_err(|err| fail(format!("three_state: {}", err.message)))?;
    let expr = function::parse(function).map_err(|err| fail(err.message))?;
    let function_inputs: Vec<String> = inputs.iter().filter(|name| expr.variables().contains(name)).cloned().collect();
    let enable_inputs: Vec<String> = inputs.iter().filter(|name| enable.variables().contains(name)).cloned().collect();
    if let Some(unknown) = enable.variables().into_iter().find(|name| !inputs.contains(name)) {
        return Err(fail(format!("three_state '{three_state}' uses {unknown}, which is not an input of the cell")));
    }
    if let Some(shared) = function_inputs.iter().find(|name| enable_inputs.contains(name)) {
        return Err(fail(format!("{shared} is in both the function and the three_state expression")));
    }
    if enable_inputs.is_empty() {
        return Err(fail(format!("three_state '{three_state}' uses no input")));
    }

    // Combinational arcs in every state that turns the driver on
    let enabling: Vec<Vec<(String, bool)>> =
        assignments(&enable_inputs).into_iter().filter(|values| !enable.eval(&|name: &str| level_of(&[values], name))).collect();
    if enabling.is_empty() {
        return Err(fail(format!("three_state '{three_state}' never turns the driver on")));
    }
    let order = |values: &mut Vec<(String, bool)>| values.sort_by_key(|(name, _)| inputs.iter().position(|input| input == name));
    let mut specs = Vec::new();
    for mut spec in derive(&function_inputs, output, function)? {
        let mut states = Vec::new();
        for (state, sense) in &spec.states {
            for levels in &enabling {
                let mut values = state.values.clone();
                values.extend(levels.iter().cloned());
                order(&mut values);
                states.push((SideState { values }, *sense));
            }
        }
        spec.states = states;
        specs.push(spec);
    }

    // Function levels of the output's rise and fall
    let by_value = |wanted: bool| -> Result<Vec<(String, bool)>> {
        let found: Vec<Vec<(String, bool)>> =
            assignments(&function_inputs).into_iter().filter(|values| expr.eval(&|name: &str| level_of(&[values], name)) == wanted).collect();
        match found.as_slice() {
            [one] => Ok(one.clone()),
            _ => Err(fail(format!(
                "function '{function}' is {} in {} input states, and an enable or disable arc needs exactly one",
                u8::from(wanted),
                found.len()
            ))),
        }
    };
    let (high, low) = (by_value(true)?, by_value(false)?);

    // Enable and disable arcs of each input of the three_state expression
    for pin in &enable_inputs {
        let others: Vec<String> = enable_inputs.iter().filter(|name| *name != pin).cloned().collect();
        let mut enable_states = Vec::new();
        let mut disable_states = Vec::new();
        for values in assignments(&others) {
            let off = |high: bool| enable.eval(&|name: &str| if name == pin { high } else { level_of(&[&values], name) });
            let (low_off, high_off) = (off(false), off(true));
            if low_off == high_off {
                continue;
            }
            // A rising pin turns the driver on when the driver is off with the pin low
            let (on, off) = if low_off { (Sense::Positive, Sense::Negative) } else { (Sense::Negative, Sense::Positive) };
            enable_states.push((SideState { values: values.clone() }, on));
            disable_states.push((SideState { values }, off));
        }
        for (kind, states, levels) in
            [(ArcKind::Enable, enable_states, [high.clone(), low.clone()]), (ArcKind::Disable, disable_states, [low.clone(), high.clone()])]
        {
            let Some(first) = states.first().map(|(_, sense)| *sense) else { continue };
            let sense = if states.iter().all(|(_, sense)| *sense == first) { first } else { Sense::NonUnate };
            specs.push(ArcSpec {
                input: pin.clone(),
                output: output.to_string(),
                states,
                sense,
                kind,
                levels: Some(levels),
                register: None,
            });
        }
    }
    Ok(specs)
}

/// The one input that a flip-flop expression names, and whether the expression is true with that
/// input high. Only a plain pin or its inverse is understood.
fn single_input(inputs: &[String], attribute: &str, text: &str) -> Result<(String, bool)> {
    let expr = function::parse(text).map_err(|err| Error::new(format!("{attribute} \"{text}\": {}", err.message)))?;
    let names = expr.variables();
    let [name] = names.as_slice() else {
        return Err(Error::new(format!("{attribute} \"{text}\" must name one input, it names {}", names.len())));
    };
    if !inputs.contains(name) {
        return Err(Error::new(format!("{attribute} \"{text}\" names {name}, which is not an input of the cell")));
    }
    let high = expr.eval(&|_: &str| true);
    let low = expr.eval(&|_: &str| false);
    if high == low {
        return Err(Error::new(format!("{attribute} \"{text}\" does not depend on {name}")));
    }
    Ok((name.clone(), high))
}

/// Arcs of a flip-flop's output, whose function is the state of its `ff` group: a rising_edge arc
/// from the clock, and a clear arc from the clear input in every level of the clock and the data.
///
/// The rising_edge arc has one state, the clear input released, and is written non_unate, because Q
/// rises with the data high and falls with it low on the same clock edge. Its `levels` hold the data
/// of the transient that gives cell_rise and of the one that gives cell_fall. The clear arc moves
/// the output low only; a clear input that is active low is positive_unate.
pub fn derive_sequential(inputs: &[String], output: &str, function: &str, ff: &FlipFlop) -> Result<Vec<ArcSpec>> {
    let fail = |message: String| Error::new(format!("output {output}: {message}"));
    if function.trim() != ff.state {
        return Err(fail(format!("function \"{function}\" is not the state {} of the ff group", ff.state)));
    }
    if let Some(preset) = &ff.preset {
        return Err(fail(format!("preset \"{preset}\" is not characterised yet")));
    }
    let (clock, rising) = single_input(inputs, "clocked_on", &ff.clocked_on).map_err(|err| fail(err.message))?;
    if !rising {
        return Err(fail(format!("clocked_on \"{}\" loads on the falling edge, which is not characterised yet", ff.clocked_on)));
    }
    let (data, positive) = single_input(inputs, "next_state", &ff.next_state).map_err(|err| fail(err.message))?;
    if !positive {
        return Err(fail(format!("next_state \"{}\" is inverted, which is not characterised yet", ff.next_state)));
    }
    let clear_text = ff.clear.as_ref().ok_or_else(|| fail("a flip-flop without clear is not characterised yet".to_string()))?;
    let (clear, clear_high) = single_input(inputs, "clear", clear_text).map_err(|err| fail(err.message))?;
    if clock == data || clock == clear || data == clear {
        return Err(fail(format!("clock {clock}, data {data} and clear {clear} must be three inputs")));
    }
    if let Some(other) = inputs.iter().find(|name| ![&clock, &data, &clear].contains(name)) {
        return Err(fail(format!("input {other} is neither clock, data nor clear")));
    }
    let register = Register { clock: clock.clone(), data: data.clone(), clear: clear.clone(), clear_high };

    // Load the data on the clock's rising edge with the clear released
    let released = SideState { values: vec![(clear.clone(), register.released())] };
    let rising_edge = ArcSpec {
        input: clock.clone(),
        output: output.to_string(),
        states: vec![(released, Sense::Positive)],
        sense: Sense::NonUnate,
        kind: ArcKind::RisingEdge,
        levels: Some([vec![(data.clone(), true)], vec![(data.clone(), false)]]),
        register: Some(register.clone()),
    };

    // Clear a high output in every level of the clock and the data
    let order: Vec<String> = inputs.iter().filter(|name| **name == clock || **name == data).cloned().collect();
    let sense = if clear_high { Sense::Negative } else { Sense::Positive };
    let states = assignments(&order).into_iter().map(|values| (SideState { values }, sense)).collect();
    let clear_arc = ArcSpec {
        input: clear,
        output: output.to_string(),
        states,
        sense,
        kind: ArcKind::Clear,
        levels: None,
        register: Some(register),
    };
    Ok(vec![rising_edge, clear_arc])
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
    fn ebufn_2_enable_and_disable_arcs() {
        println!("deriving ebufn_2 arcs");
        let specs = derive_three_state(&names(&["A", "TE_B"]), "Z", "(A)", "(TE_B)").unwrap();
        let kinds: Vec<(&str, ArcKind, Sense)> = specs.iter().map(|spec| (spec.input.as_str(), spec.kind, spec.sense)).collect();
        println!("{kinds:?}");
        assert_eq!(
            kinds,
            [("A", ArcKind::Combinational, Sense::Positive), ("TE_B", ArcKind::Enable, Sense::Negative), ("TE_B", ArcKind::Disable, Sense::Positive)]
        );

        // A follows with TE_B low, one state, so no when is written
        assert_eq!(specs[0].states.len(), 1);
        assert_eq!(specs[0].states[0].0.values, vec![("TE_B".to_string(), false)]);
        assert!(specs[0].levels.is_none());

        // TE_B's arcs have no other enable input. The enable rise (Z to 1) drives Z high, and the
        // disable rise (0 to Z) starts from Z driven low
        for spec in &specs[1..] {
            assert_eq!(spec.states.len(), 1);
            assert!(spec.states[0].0.is_empty());
            let high_first = spec.kind == ArcKind::Enable;
            assert_eq!(spec.edge_levels(0), [("A".to_string(), high_first)]);
            assert_eq!(spec.edge_levels(1), [("A".to_string(), !high_first)]);
        }
        assert_eq!((ArcKind::Enable.timing_type(), ArcKind::Disable.timing_type()), ("three_state_enable", "three_state_disable"));
        assert_eq!(ArcKind::of_timing_type("three_state_disable"), Some(ArcKind::Disable));
        assert_eq!(ArcKind::of_timing_type("rising_edge"), Some(ArcKind::RisingEdge));
        assert_eq!(ArcKind::of_timing_type("falling_edge"), None);
    }

    #[test]
    fn active_high_enable_and_an_inverting_function() {
        // Z = !A while EN is high: a rising EN turns the driver on
        let specs = derive_three_state(&names(&["A", "EN"]), "Z", "!A", "!EN").unwrap();
        let enable = specs.iter().find(|spec| spec.kind == ArcKind::Enable).unwrap();
        let disable = specs.iter().find(|spec| spec.kind == ArcKind::Disable).unwrap();
        assert_eq!((enable.sense, disable.sense), (Sense::Positive, Sense::Negative));
        assert_eq!(enable.edge_levels(0), [("A".to_string(), false)]);
        assert_eq!(enable.edge_levels(1), [("A".to_string(), true)]);
        assert_eq!(specs[0].states[0].0.values, vec![("EN".to_string(), true)]);
        assert_eq!(specs[0].sense, Sense::Negative);
    }

    #[test]
    fn two_enable_inputs_give_a_when_on_each_other() {
        // The driver is off while either E1 or E2 is high
        let specs = derive_three_state(&names(&["A", "E1", "E2"]), "Z", "A", "E1 | E2").unwrap();
        let a = &specs[0];
        assert_eq!(a.states.len(), 1);
        assert_eq!(a.states[0].0.when(), "!E1&!E2");
        let e1_enable = specs.iter().find(|spec| spec.input == "E1" && spec.kind == ArcKind::Enable).unwrap();
        assert_eq!(e1_enable.states.iter().map(|(state, _)| state.when()).collect::<Vec<_>>(), ["!E2"]);
        assert_eq!(e1_enable.sense, Sense::Negative);
        let e2_disable = specs.iter().find(|spec| spec.input == "E2" && spec.kind == ArcKind::Disable).unwrap();
        assert_eq!(e2_disable.states[0].0.sdf_cond(), "E1 == 1'b0");
        assert_eq!(e2_disable.sense, Sense::Positive);
    }

    #[test]
    fn bad_three_state_cells_fail() {
        println!("rejecting three-state outputs that Pinor cannot measure");
        let fails = |inputs: &[&str], function: &str, three_state: &str| {
            let err = derive_three_state(&names(inputs), "Z", function, three_state).err().expect("must fail");
            println!("{function} / {three_state}: {err}");
            err.message
        };
        assert!(fails(&["A", "B", "TE_B"], "A&B", "TE_B").contains("needs exactly one"));
        assert!(fails(&["A", "TE_B"], "A", "TE_B&!TE_B|C").contains("C, which is not an input"));
        assert!(fails(&["A", "TE_B"], "A&TE_B", "TE_B").contains("in both"));
        assert!(fails(&["A", "TE_B"], "A", "TE_B|!TE_B").contains("never turns the driver on"));
        assert!(fails(&["A", "TE_B"], "A", "(TE_B").contains("three_state"));
    }

    #[test]
    fn bad_cells_fail() {
        println!("rejecting bad functions and pin lists");
        assert!(derive(&names(&["A", "B"]), "Y", "!(A&C)").is_err());
        assert!(derive(&names(&["A", "B"]), "Y", "!(A&").is_err());
        assert!(derive(&names(&["A", "A"]), "Y", "!A").is_err());
        assert!(derive(&names(&["A", "Y"]), "Y", "!A").is_err());
    }

    #[test]
    fn flip_flop_gets_a_rising_edge_arc_and_a_clear_arc_in_every_clock_and_data_level() {
        println!("deriving dfrtp_1 arcs");
        let specs = derive_sequential(&names(&["CLK", "D", "RESET_B"]), "Q", "IQ", &FlipFlop::dfrtp()).unwrap();
        assert_eq!(specs.len(), 2);
        let (edge, clear) = (&specs[0], &specs[1]);
        assert_eq!((edge.input.as_str(), edge.kind, edge.sense), ("CLK", ArcKind::RisingEdge, Sense::NonUnate));
        assert_eq!(whens(edge), ["RESET_B"]);
        assert_eq!(edge.levels, Some([vec![("D".to_string(), true)], vec![("D".to_string(), false)]]));
        assert_eq!((clear.input.as_str(), clear.kind, clear.sense), ("RESET_B", ArcKind::Clear, Sense::Positive));
        assert_eq!(whens(clear), ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]);
        let register = clear.register.as_ref().unwrap();
        assert_eq!((register.clock.as_str(), register.data.as_str(), register.clear.as_str(), register.released()), ("CLK", "D", "RESET_B", true));

        // An active-high clear moves the output against its input
        let high = FlipFlop { clear: Some("(RESET)".to_string()), ..FlipFlop::dfrtp() };
        let specs = derive_sequential(&names(&["CLK", "D", "RESET"]), "Q", "IQ", &high).unwrap();
        assert_eq!((specs[1].sense, whens(&specs[0])), (Sense::Negative, vec!["!RESET".to_string()]));
    }

    #[test]
    fn flip_flop_that_is_not_characterised_yet_is_refused() {
        let inputs = names(&["CLK", "D", "RESET_B"]);
        let cases = [
            (FlipFlop { preset: Some("!SET_B".to_string()), ..FlipFlop::dfrtp() }, "IQ", "preset \"!SET_B\" is not characterised yet"),
            (FlipFlop { clocked_on: "!CLK".to_string(), ..FlipFlop::dfrtp() }, "IQ", "loads on the falling edge"),
            (FlipFlop { next_state: "!D".to_string(), ..FlipFlop::dfrtp() }, "IQ", "next_state \"!D\" is inverted"),
            (FlipFlop { clear: None, ..FlipFlop::dfrtp() }, "IQ", "without clear"),
            (FlipFlop { clear: Some("!SET_B".to_string()), ..FlipFlop::dfrtp() }, "IQ", "names SET_B, which is not an input"),
            (FlipFlop { clear: Some("RESET_B&!RESET_B".to_string()), ..FlipFlop::dfrtp() }, "IQ", "does not depend on RESET_B"),
            (FlipFlop { clocked_on: "CLK&D".to_string(), ..FlipFlop::dfrtp() }, "IQ", "must name one input, it names 2"),
            (FlipFlop { next_state: "CLK".to_string(), ..FlipFlop::dfrtp() }, "IQ", "must be three inputs"),
            (FlipFlop::dfrtp(), "IQ_N", "is not the state IQ"),
            (FlipFlop { clocked_on: "CLK(".to_string(), ..FlipFlop::dfrtp() }, "IQ", "clocked_on \"CLK(\""),
        ];
        for (ff, function, words) in cases {
            let err = derive_sequential(&inputs, "Q", function, &ff).unwrap_err();
            println!("{ff:?} with Q = {function}: {err}");
            assert!(err.message.contains(words), "{err}");
        }
        let err = derive_sequential(&names(&["CLK", "D", "RESET_B", "SCE"]), "Q", "IQ", &FlipFlop::dfrtp()).unwrap_err();
        assert!(err.message.contains("input SCE is neither clock, data nor clear"), "{err}");
    }
}
