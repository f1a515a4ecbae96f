"""Measurements on vdac simulation results."""
