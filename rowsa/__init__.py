"""Rowsa, the Retina-On-Wafer Sizing Assistant."""

__version__ = "0.1.0"
