"""Corvane cell library for IHP SG13G2."""
