"""Kumsel measurement and trim code."""
