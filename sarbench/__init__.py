"""Bench drivers and measurements for the cumulative-trim-adc converter."""
