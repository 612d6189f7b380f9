"""lattx layout generator for IHP SG13G2."""
