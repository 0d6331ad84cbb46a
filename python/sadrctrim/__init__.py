# sadrctrim measures

from .measure import (
    bits_at,
    crossings,
    decimate,
    density,
    edges_outside,
    fir_decimate,
    read_wrdata,
    sinc3,
    sndr_db,
    variance,
)

__all__ = [
    "bits_at",
    "crossings",
    "decimate",
    "density",
    "edges_outside",
    "fir_decimate",
    "read_wrdata",
    "sinc3",
    "sndr_db",
    "variance",
]
