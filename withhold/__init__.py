"""Layout primitives and analog blocks on IHP SG13G2."""
