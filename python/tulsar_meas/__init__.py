"""tulsar measurements: figures computed from ngspice results (product code, with tests)."""
