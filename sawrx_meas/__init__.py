"""Measurements on the waveforms that the sawrx testbenches write."""
