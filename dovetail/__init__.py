"""Pre-driver cells for a 3.3 V output buffer on IHP SG13G2."""
