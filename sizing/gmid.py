"""Reader and lookups for the gm/ID tables written by gmid_sweep.sp."""

from pathlib import Path

import numpy as np

COLUMNS = ("l_um", "vgs_v", "id_w_a_um", "gm_id_v", "gds_id_v", "ft_hz")


class TableError(ValueError):
    pass


def interpolate(x, y, target):
    """Linear interpolation of y at x = target, for x strictly rising or strictly falling."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise TableError("interpolation needs two or more points of equal count")
    steps = np.diff(x)
    if np.all(steps < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(steps > 0):
        raise TableError("interpolation needs a strictly monotonic abscissa")
    if not x[0] <= target <= x[-1]:
        raise TableError(f"{target:g} lies outside {x[0]:g} .. {x[-1]:g}")
    return float(np.interp(target, x, y))


class Curve:
    """One device type at one length and one corner, rows in rising VGS."""

    def __init__(self, rows):
        order = np.argsort(rows[:, 1])
        rows = rows[order]
        self.length_um = float(rows[0, 0])
        self.vgs = rows[:, 1]
        self.id_w = rows[:, 2]
        self.gm_id = rows[:, 3]
        self.gds_id = rows[:, 4]
        self.ft = rows[:, 5]

    def at_gm_id(self, gm_id):
        """Operating point at a gm/ID, taken on the strong side of the gm/ID peak."""
        # below the peak the curve folds back into junction and gate leakage
        peak = int(np.argmax(self.gm_id))
        if peak >= len(self.vgs) - 1:
            raise TableError("gm/ID has no falling branch")
        gm_id_branch = self.gm_id[peak:]
        falling = np.concatenate(([True], np.diff(gm_id_branch) < 0))
        end = peak + (int(np.argmin(falling)) if not falling.all() else len(gm_id_branch))
        span = slice(peak, end)
        return {
            "vgs_v": interpolate(self.gm_id[span], self.vgs[span], gm_id),
            "id_w_a_um": interpolate(self.gm_id[span], self.id_w[span], gm_id),
            "gds_id_v": interpolate(self.gm_id[span], self.gds_id[span], gm_id),
            "ft_hz": interpolate(self.gm_id[span], self.ft[span], gm_id),
        }


    def at_current_density(self, id_w):
        """VGS and gm/ID of a device that carries id_w amperes per micron."""
        return {
            "vgs_v": interpolate(self.id_w, self.vgs, id_w),
            "gm_id_v": interpolate(self.id_w, self.gm_id, id_w),
        }


class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table at {path}")
        self.path = path
        self.header = {}
        rows = []
        columns = None
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                words = text[1:].split()
                self.header.update(zip(words[1::2], words[2::2]))
                continue
            if columns is None:
                columns = tuple(text.split())
                if columns != COLUMNS:
                    raise TableError(f"{path}:{number}: columns {columns} are not {COLUMNS}")
                continue
            fields = text.split()
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise TableError(f"{path}:{number}: {error}") from None
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}:{number}: value not finite")
            rows.append(values)
        if columns is None or not rows:
            raise TableError(f"{path}: no data rows")
        data = np.array(rows)
        self.curves = {}
        for length in np.unique(data[:, 0]):
            selected = data[data[:, 0] == length]
            if len(selected) < 2:
                raise TableError(f"{path}: length {length:g} um has a single row")
            self.curves[round(float(length), 6)] = Curve(selected)

    @property
    def lengths_um(self):
        return sorted(self.curves)

    def curve(self, length_um):
        key = round(float(length_um), 6)
        if key not in self.curves:
            raise TableError(f"{self.path}: no curve at l = {length_um:g} um (has {self.lengths_um})")
        return self.curves[key]

    def width_um(self, length_um, gm_id, current_a):
        """Width that carries current_a at the given gm/ID."""
        point = self.curve(length_um).at_gm_id(gm_id)
        return current_a / point["id_w_a_um"], point


def load(folder, device, corner):
    """Table of device (nmos or pmos) at corner (tt, slow or fast) in folder."""
    return Table(Path(folder) / f"{device}_{corner}.tab")
