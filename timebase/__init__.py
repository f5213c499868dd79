"""Period, duty and start-up measurements on ngspice wrdata waveforms."""

from .waveform import (MeasurementError, NotSettled, Waveform, edges, first_settled_edge, frequency_duty,
                       peak_period_deviation, periods, read_wrdata)

__all__ = ["MeasurementError", "NotSettled", "Waveform", "edges", "first_settled_edge", "frequency_duty",
           "peak_period_deviation", "periods", "read_wrdata"]
