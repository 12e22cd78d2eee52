"""Measurements and stimulus for the sram16x16 benches."""
