"""restia: sizing of inverter-based shunt-feedback TIAs on IHP SG13G2."""
