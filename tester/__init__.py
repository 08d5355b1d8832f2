"""Production gain screen of the LNVGA."""

from .procedure import (  # noqa: F401
    Calibration,
    Point,
    ProcedureError,
    Reading,
    calibrate,
    largest_error,
    load_readings,
    plan,
    read,
)
