"""bobtau's layout generator (klayout.db): rules, layers, primitives, cells and checks."""
