"""placid-meas: measurements for the placid-gain ngspice benches."""

from placid_meas.errors import MeasureError, RawError

__all__ = ["MeasureError", "RawError"]
__version__ = "0.1.0"
