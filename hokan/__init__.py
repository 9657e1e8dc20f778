"""Measurement code of hokan-ref: turns simulated waveforms into the datasheet's figures."""
