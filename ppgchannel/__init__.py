"""Measurement and trim code of the OvalSense PPG channel."""
