* no cell at all, a test case for the capacitance benches
