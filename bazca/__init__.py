"""Measurement code of the BAZCA readout channel."""
