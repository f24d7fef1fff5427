"""ngspice rawfiles, read through spicelib's RawRead (ngspice dialect).

read_raw(path) gives one dict, vector name -> numpy float array (the real
part), names lower-case as ngspice writes them ("v(wl)", "v(xcell.q)").
A nested DC sweep is one flat plot in the file and comes back flat: the
caller splits it by its own sweep vector.

Anything that is not one complete ngspice plot (missing file, cut or
overwritten bytes, a header that does not parse, non-finite values) raises
RawFileError with the file's name: a margin is never computed from a
half-read sweep.
"""
import os

import numpy as np
from spicelib import RawRead


class RawFileError(ValueError):
    """A rawfile that is missing, garbled, truncated or of the wrong structure."""


def read_raw(path):
    """Return {name: real values} of the single plot in the ngspice rawfile at path."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such rawfile")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        if raw.get_nr_plots() != 1:
            raise RawFileError(f"{path}: {raw.get_nr_plots()} plots, one expected")
        data = {}
        for name in names:
            key = name.lower()
            if key not in data:   # an operating point repeats its scale vector
                data[key] = np.real(np.asarray(raw.get_trace(name).get_wave())).astype(float)
    except RawFileError:
        raise
    except Exception as err:  # spicelib raises several kinds for a damaged file
        raise RawFileError(f"{path}: not a readable ngspice rawfile ({type(err).__name__}: {err})") from err
    if not data:
        raise RawFileError(f"{path}: no vectors")
    lengths = {len(v) for v in data.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawFileError(f"{path}: vectors of unequal or zero length {sorted(lengths)}")
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: non-finite values in {name}")
    return data
