// Decks, ngspice runner and measurement

pub mod deck;
pub mod measure;
pub mod runner;
