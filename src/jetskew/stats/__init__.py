"""Moments, sensitivities and the fit, computed from the per-sample tables."""
