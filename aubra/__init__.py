"""Aubra: a Python library of SKY130 layout primitives for the UWB low-band front end."""

__version__ = "0.1.0"
