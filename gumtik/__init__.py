"""Gumtik flash quantizer: record reading, code extraction and linearity."""
