"""Behavioural model of the Bessel-Thomson OTA-C lowpass."""
