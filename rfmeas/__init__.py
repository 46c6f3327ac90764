"""Measurement helpers for the Ampvane ngspice benches."""

from rfmeas.raw import Plot, RawFileError, find_plot, read_raw

__all__ = ["Plot", "RawFileError", "find_plot", "read_raw"]
