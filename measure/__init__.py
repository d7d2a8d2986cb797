"""Measurements on ngspice results."""
