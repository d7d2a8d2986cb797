"""Mismatch studies of the buffer on its schematic."""
