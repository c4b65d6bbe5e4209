"""Measurement and search code for the pacexo benches."""
