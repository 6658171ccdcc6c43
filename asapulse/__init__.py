# ==============================================================================
# __init__.py  asapulse measurement package
# ==============================================================================
"""Measurement of the asapulse channel: pulses, periods, fits, figures."""
