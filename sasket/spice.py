# ----------------------------------------------------------------------------
# spice.py    ngspice failures and wrdata tables
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

# A "singular matrix" warning during gmin stepping is not listed: ngspice
# recovers from it, and a run that does not recover ends in one of these.
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation interrupted|"
                   r"no convergence|could not find|unknown subckt|unable to find|"
                   r"analysis failed|iteration limit reached|simulation\(s\) aborted")


# DC solutions feeding linearity and trim converge to reltol times their
# value, so the configuration's 1e-4 leaves steps of tens of uV in a sweep.
# The first point of a DC sweep does not start from the live nodeset and
# failed at these tolerances on the extracted core, so the benches solve one
# operating point per temperature (sasket.bench.solve in the command
# benches).
DC_RELTOL = 1e-6
DC_VNTOL = 1e-9
DC_OPTIONS = f"option reltol={DC_RELTOL:g} vntol={DC_VNTOL:g}"
ANALYSES = ("op", "dc", "ac", "tran", "noise")

# ngspice falls back to a transient when Newton, gmin and source stepping
# fail, and keeps wherever the core's loops were at its end.
FALLBACK = re.compile(r"(?im)^\s*note: transient op started")

TOLERANCE = re.compile(r"(?m)^\s*(reltol|vntol)\s+\(\w+\)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """ngspice failed or left something out."""


def tolerances(text):
    """reltol and vntol of the last `option` listing in an ngspice log."""
    found = {}
    for name, value in TOLERANCE.findall(text):
        found[name] = _number(name, value)
    return _complete(found, "option listing")


def deck_tolerances(text):
    """reltol and vntol that the control block sets before its first analysis line."""
    found = {}
    control = False
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control and words[0] in ANALYSES:
            break
        elif control and words[0] == "option":
            for word in words[1:]:
                name, _, value = word.partition("=")
                if name in ("reltol", "vntol"):
                    found[name] = _number(name, value)
    return _complete(found, "control block before its analysis")


def check_tight(found, reltol=DC_RELTOL, vntol=DC_VNTOL):
    """Stop unless the tolerances found are this tight."""
    if found["reltol"] > reltol or found["vntol"] > vntol:
        raise SpiceError(f"the analysis runs at reltol {found['reltol']:g} and vntol "
                         f"{found['vntol']:g}, not {reltol:g} and {vntol:g}")
    return found


def _number(name, value):
    try:
        return float(value)
    except ValueError:
        raise SpiceError(f"{name} = {value} is not a number") from None


def _complete(found, where):
    missing = sorted({"reltol", "vntol"} - set(found))
    if missing:
        raise SpiceError(f"no {' and '.join(missing)} in the {where}")
    return found


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and one array per requested column, complex where
    ngspice wrote a real and an imaginary column.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError(f"{path.name} holds {len(lines)} lines")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as bad:
        raise SpiceError(f"{path.name}: unreadable row ({bad})") from None
    if data.shape[1] != len(header):
        raise SpiceError(f"{path.name}: {data.shape[1]} columns under {len(header)} names")
    out = [data[:, 0]]
    for column in columns:
        where = [i for i, name in enumerate(header) if name.lower() == column.lower()]
        if len(where) == 1:
            out.append(data[:, where[0]])
        elif len(where) == 2:
            out.append(data[:, where[0]] + 1j * data[:, where[1]])
        else:
            raise SpiceError(f"{path.name}: no column {column}")
    return out


def outward_sweep(cold, hot):
    """One rising temperature table from two sweeps that start at one point.

    Each sweep is (temps, values), cold falling and hot rising from the same
    first temperature; the start appears once, from the hot sweep.
    """
    cold_t, cold_v = (np.asarray(part, dtype=float) for part in cold)
    hot_t, hot_v = (np.asarray(part, dtype=float) for part in hot)
    if len(cold_t) < 2 or len(hot_t) < 2 or cold_t.shape != cold_v.shape \
            or hot_t.shape != hot_v.shape:
        raise SpiceError("a sweep of the outward pair is empty or ragged")
    if cold_t[0] != hot_t[0] or np.any(np.diff(cold_t) >= 0) or np.any(np.diff(hot_t) <= 0):
        raise SpiceError("the two sweeps do not run outwards from one temperature")
    return (np.concatenate([cold_t[:0:-1], hot_t]), np.concatenate([cold_v[:0:-1], hot_v]))
