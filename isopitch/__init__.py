"""Pitch-matched slice generator for IHP SG13G2."""
