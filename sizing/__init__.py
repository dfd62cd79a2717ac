"""Geometric-programming sizing of the costherm op-amp from ngspice sweeps of the kit's devices."""
