"""The paper's method on our own process: FO4 and SL references, sizing, flip-flop benches."""
