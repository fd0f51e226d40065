"""Arimul regulator sizing tool."""

__version__ = "0.1.0"
