"""Waveform and DAC measurements for the klatick benches."""
