"""Measurement and model code of the bluewell_sampler channel."""
