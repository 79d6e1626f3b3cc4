"""Measurement code and post scripts for the rhizo-mixer benches."""
