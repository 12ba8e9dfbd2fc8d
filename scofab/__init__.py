"""Measurement and simulation helpers for the SCOFAB benches."""
