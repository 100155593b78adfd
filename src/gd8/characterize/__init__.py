"""Characterisation of gd8 cells on the netlists that `signoff extract` writes.

Each cell and corner is simulated in ngspice with the kit's models, one process per table
stepped with `alter`, and the results are written as Liberty and, from the Liberty, as
Verilog. The stimulus copies signoff's own re-simulation (a start from DC, a straight ramp,
the same thresholds and vector lengths), so that the tables agree with its arcs check.
"""
