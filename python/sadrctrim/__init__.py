# sadrctrim measures

from .measure import (
    bits_at,
    bits_from_text,
    crossings,
    decimate,
    density,
    edges_outside,
    fir_decimate,
    noise_parts,
    read_wrdata,
    rss,
    sinc3,
    sndr_db,
    variance,
)

__all__ = [
    "bits_at",
    "bits_from_text",
    "crossings",
    "decimate",
    "density",
    "edges_outside",
    "fir_decimate",
    "noise_parts",
    "read_wrdata",
    "rss",
    "sinc3",
    "sndr_db",
    "variance",
]
