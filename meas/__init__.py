"""Measurements on the WAVSTI benches' output files."""
