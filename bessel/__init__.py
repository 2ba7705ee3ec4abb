"""Measurement code of the Bessel-Thomson lowpass benches."""
