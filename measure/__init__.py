"""Measurement code of the sar10 benches: waveforms, conversions, line fit, leakage."""
