"""Transistor-level benches run in ngspice."""
