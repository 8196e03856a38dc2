"""Measurements on umabias simulation results."""
