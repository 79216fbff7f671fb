"""The gm/ID engine: device tables from ngspice sweeps, their lookup, subthreshold fits and mismatch."""
