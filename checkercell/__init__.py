"""Generators for low-power current-steering DACs."""
