"""Figures for the Urbix benches from ngspice output."""

from .base import MeasureError, db

__all__ = ["MeasureError", "db"]
