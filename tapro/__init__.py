"""Measurements that turn Tapro's simulated waveforms into figures."""
