"""CRISP: sizing of nanowatt subthreshold amplifiers on IHP SG13G2."""
