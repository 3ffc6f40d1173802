"""Measurement and bench drivers of the Anaphix clock generator."""
