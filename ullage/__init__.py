"""Timing measurement and trim search for the ullage-gate benches."""
