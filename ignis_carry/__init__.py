"""Hardened arithmetic standard cells for IHP SG13G2."""
