from joniq.measure import (
    MeasurementError,
    crossings,
    cycles_per_period,
    frequency,
    larger_magnitude,
    lock,
    model_error_pct,
    phase_errors,
    power_mw,
    read_wrdata,
    settle_time,
    spur_dbc,
)

__all__ = [
    "MeasurementError",
    "crossings",
    "cycles_per_period",
    "frequency",
    "larger_magnitude",
    "lock",
    "model_error_pct",
    "phase_errors",
    "power_mw",
    "read_wrdata",
    "settle_time",
    "spur_dbc",
]
