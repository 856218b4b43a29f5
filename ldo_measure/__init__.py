"""Waveform measurements of the berth-trim-ldo benches."""
