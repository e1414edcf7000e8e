"""Figures of the TUMRA benches, from ngspice binary raw files."""
