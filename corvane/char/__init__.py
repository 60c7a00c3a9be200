"""Corvane characteriser."""
