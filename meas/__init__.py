"""Measurements for the Argo-bandpass benches."""
