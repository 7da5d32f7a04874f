"""Shunt limiter benches: DC clamp curves, Monte Carlo trim calibration, rectifier + limiter system row, report."""
