"""Lumora: multi-supply standard cells for IHP SG13G2."""
