"""Characterisation of the cells in ngspice and their Liberty library."""
