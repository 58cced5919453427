"""Lufoc: matched layout primitives for SKY130 g5v0d10v5 devices."""

__version__ = "0.1.0"
