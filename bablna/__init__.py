"""Measurement code for the bablna LNA benches."""
