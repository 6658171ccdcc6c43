# ==============================================================================
# errors.py  named refusals of the measurement
# ==============================================================================
"""Every refusal is a MeasurementError, named after the fault it found."""


class MeasurementError(Exception):
    """A deck's output that cannot give a figure."""


class MissingFileError(MeasurementError):
    """A file the deck should have written is absent."""


class MissingColumnError(MeasurementError):
    """A table lacks a column the measurement needs."""


class BadValueError(MeasurementError):
    """A NaN, an infinity or a word where a number belongs."""


class TruncatedError(MeasurementError):
    """A ragged row, too few rows, or time that runs backwards."""


class OperatingPointError(MeasurementError):
    """The DC operating point failed, or the run did not start from it."""


class TooFewPulsesError(MeasurementError):
    """Fewer pulses than the figure needs."""


class NoPulseError(TooFewPulsesError):
    """PULSE never rises."""


class SinglePulseError(TooFewPulsesError):
    """PULSE rises once: no period."""


class SwingError(MeasurementError):
    """PULSE lacks full logic swing."""


class CountMismatchError(MeasurementError):
    """PULSE and RAMP disagree on the number of resets."""


class WaveformShapeError(MeasurementError):
    """A pulse or ramp of the wrong shape or polarity."""


class FitError(MeasurementError):
    """Too few or degenerate points for the line."""
