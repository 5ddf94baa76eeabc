"""Shevrin all-digital PLL: measurements, loop model and bench scripts."""
