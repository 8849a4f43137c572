"""Measurements of the ticquad benches."""
