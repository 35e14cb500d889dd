"""gm/ID tables: the text format written by gmid.sweep, and lookups on it."""

import hashlib
import itertools
import math
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_ROOT = ROOT / "build" / "gmid"

FORMAT = "gmid table 2"
AXES = ("l", "w", "vsb", "vds", "vgs")
LOG_AXES = frozenset(("l", "w"))

# quantities that span decades are interpolated as logarithms, and so are L and W
QUANTITIES = ("id_w", "gm_id", "gm_gds", "gm_cgg", "cdd_w", "cgg_w", "vth", "vdsat")
LOGARITHMIC = frozenset(("id_w", "gm_id", "gm_gds", "gm_cgg", "cdd_w", "cgg_w"))
UNITS = {"id_w": "A/um", "gm_id": "1/V", "gm_gds": "", "gm_cgg": "rad/s", "cdd_w": "F/um",
         "cgg_w": "F/um", "vth": "V", "vdsat": "V", "vgs": "V"}


class TableError(RuntimeError):
    pass


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def table_path(device, corner, root=None):
    root = Path(root) if root is not None else DEFAULT_ROOT
    return root / corner / f"{short_name(device)}.table"


def data_lines(axes, columns):
    """The data rows, as np.savetxt(fmt="%.7g") would write them, in half its time.

    axes are the grid values in AXES order and columns the quantities' arrays over them. The
    axis values repeat, so each is formatted once; VGS varies fastest.
    """
    inner = ["%.7g " % value for value in axes[-1]]
    outer = ["%.7g %.7g %.7g %.7g " % point for point in itertools.product(*axes[:-1])]
    fmt = " ".join(["%.7g"] * len(columns))
    values = np.stack([np.asarray(column, dtype=float).reshape(len(outer), len(inner))
                       for column in columns], axis=-1)
    lines = []
    for prefix, block in zip(outer, values.tolist()):
        lines.extend(prefix + start + fmt % tuple(row) for start, row in zip(inner, block))
    return "\n".join(lines) + "\n"


def write(path, device, corner, temperature, axes, data, points):
    """Write one device's table; data maps each quantity to an array over AXES."""
    if tuple(axes) != AXES:
        raise TableError(f"axes must be {AXES}, not {tuple(axes)}")
    shape = tuple(len(axes[name]) for name in AXES)
    count = math.prod(shape)
    if points != count:
        raise TableError(f"{device} at {corner}: the sweep gave {points} points, "
                         f"the grid holds {count}")
    columns = []
    for quantity in QUANTITIES:
        values = np.asarray(data[quantity], dtype=float)
        if values.shape != shape:
            raise TableError(f"{quantity}: shape {values.shape}, grid {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{device} at {corner}: {quantity} is not finite everywhere")
        if quantity in LOGARITHMIC and np.any(values <= 0):
            raise TableError(f"{device} at {corner}: {quantity} is not positive everywhere")
        columns.append(values)
    body = data_lines([np.asarray(axes[name], dtype=float) for name in AXES], columns)
    digest = hashlib.sha256(body.encode()).hexdigest()

    header = [
        FORMAT,
        f"device {short_name(device)}",
        f"corner {corner}",
        f"temperature {temperature:g}",
    ]
    for name in AXES:
        values = " ".join(f"{value:.10g}" for value in axes[name])
        header.append(f"axis {name} {len(axes[name])} {values}")
    header.append(f"points {points}")
    header.append("columns " + " ".join(AXES + QUANTITIES))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "".join(f"# {line}\n" for line in header) + body + f"# end {count} sha256 {digest}\n"
    temporary = path.with_suffix(".partial")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def fail(path, message):
    raise TableError(f"{path}: {message}")


def parse_header(path, lines):
    if not lines or lines[0] != f"# {FORMAT}":
        fail(path, f"missing header line '# {FORMAT}'")
    fields = {}
    axes = {}
    position = 1
    while position < len(lines) and lines[position].startswith("# "):
        words = lines[position][2:].split()
        if not words or words[0] == "end":
            break
        key = words[0]
        if key == "axis":
            if len(words) < 3:
                fail(path, f"line {position + 1}: axis line without name and count")
            name = words[1]
            try:
                size = int(words[2])
                values = np.array(words[3:], dtype=float)
            except ValueError:
                fail(path, f"line {position + 1}: axis {name} is not numeric")
            if values.size != size:
                fail(path, f"axis {name} declares {size} values and lists {values.size}")
            if size < 2 or np.any(np.diff(values) <= 0):
                fail(path, f"axis {name} is not increasing with at least two values")
            axes[name] = values
        else:
            fields[key] = words[1:]
        position += 1
    for key in ("device", "corner", "temperature", "points", "columns"):
        if key not in fields:
            fail(path, f"missing header line '# {key} ...'")
    for name in AXES:
        if name not in axes:
            fail(path, f"missing header line '# axis {name} ...'")
    return fields, axes, position


class Table:
    """One device at one corner.

    The axes are L and W (um) of one nf=1 device, and VSB, VDS and VGS (V, magnitudes, so a
    pfet_01v8 table reads like an nfet one). Every lookup interpolates linearly in the
    logarithms of L, W and of the quantities that span decades, and raises TableError
    outside the swept range.
    """

    def __init__(self, path, device, corner, temperature, axes, values):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        self.temperature = temperature
        self.axes = axes
        self.values = values
        self.stored = {quantity: np.log(array) if quantity in LOGARITHMIC else array
                       for quantity, array in values.items()}
        self.coordinates = {name: np.log(axes[name]) if name in LOG_AXES else axes[name]
                            for name in AXES}

    @property
    def widest(self):
        return float(self.axes["w"][-1])

    @classmethod
    def read(cls, path):
        """Read and check a table written by gmid.sweep."""
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise TableError(f"{path}: no such table; build it with python3 -m gmid.sweep") from None
        except (OSError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: cannot read ({error})") from None
        lines = text.splitlines()
        fields, axes, start = parse_header(path, lines)

        columns = fields["columns"]
        if tuple(columns) != AXES + QUANTITIES:
            fail(path, f"columns are {' '.join(columns)}, expected {' '.join(AXES + QUANTITIES)}")
        try:
            points = int(fields["points"][0])
            temperature = float(fields["temperature"][0])
        except (IndexError, ValueError):
            fail(path, "points or temperature is not a number")
        shape = tuple(axes[name].size for name in AXES)
        if points != math.prod(shape):
            fail(path, f"header says {points} points, the axes make {math.prod(shape)}")

        end = len(lines)
        if end == start or not lines[-1].startswith("# end "):
            fail(path, "no '# end' line, so the table is truncated")
        trailer = lines[-1].split()
        if len(trailer) != 5 or trailer[3] != "sha256":
            fail(path, f"garbled end line '{lines[-1]}'")
        body_lines = lines[start:end - 1]
        if len(body_lines) != points:
            fail(path, f"{len(body_lines)} data rows, header says {points} (truncated table)")
        if str(len(body_lines)) != trailer[2]:
            fail(path, f"{len(body_lines)} data rows, end line says {trailer[2]}")

        count = len(columns)
        rows = None
        # np.fromstring parses twice as fast as float() on each word, and warns where it
        # stops short of the end
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            try:
                rows = np.fromstring("\n".join(body_lines), sep=" ")
            except (ValueError, DeprecationWarning):
                pass
        if rows is None or rows.size != points * count:
            bad_line(path, body_lines, start, count)
        rows = rows.reshape(points, count)
        if not np.all(np.isfinite(rows)):
            bad = int(np.argwhere(~np.all(np.isfinite(rows), axis=1))[0][0])
            fail(path, f"line {start + bad + 1}: value not finite")

        grids = np.meshgrid(*(axes[name] for name in AXES), indexing="ij")
        for index, name in enumerate(AXES):
            expected = grids[index].ravel()
            wrong = np.flatnonzero(~np.isclose(rows[:, index], expected, rtol=1e-7, atol=1e-9))
            if wrong.size:
                fail(path, f"line {start + wrong[0] + 1}: {name} is {rows[wrong[0], index]:g}, "
                           f"the grid has {expected[wrong[0]]:g} there")

        digest = hashlib.sha256(("\n".join(body_lines) + "\n").encode()).hexdigest()
        if digest != trailer[4]:
            fail(path, "data rows do not match the checksum on the end line (garbled)")

        values = {}
        for index, quantity in enumerate(QUANTITIES):
            array = rows[:, len(AXES) + index].reshape(shape)
            if quantity in LOGARITHMIC and np.any(array <= 0):
                fail(path, f"{quantity} is not positive everywhere")
            values[quantity] = array
        return cls(path, fields["device"][0], fields["corner"][0], temperature, axes, values)

    def locate(self, name, value):
        """Index and fraction of value along one axis; outside the grid raises."""
        grid = self.axes[name]
        low, high = grid[0], grid[-1]
        span = 1e-9 * max(1.0, abs(high))
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)
                and low - span <= value <= high + span):
            raise TableError(f"{self.device} at {self.corner}: {name}={value} is outside "
                             f"the swept range {low:g} to {high:g} ({self.path})")
        coordinate = self.coordinates[name]
        point = math.log(value) if name in LOG_AXES else value
        point = min(max(point, coordinate[0]), coordinate[-1])
        index = int(np.clip(np.searchsorted(coordinate, point, side="right") - 1,
                            0, coordinate.size - 2))
        fraction = (point - coordinate[index]) / (coordinate[index + 1] - coordinate[index])
        return index, fraction

    def curves(self, l, w, vds, vsb):
        """Every stored quantity against VGS at one L, W, VDS and VSB (stored form)."""
        places = [self.locate(name, value) for name, value in (("l", l), ("w", w), ("vsb", vsb),
                                                               ("vds", vds))]
        result = {}
        for quantity, array in self.stored.items():
            curve = np.zeros(array.shape[-1])
            for corner in itertools.product((0, 1), repeat=len(places)):
                weight = math.prod(fraction if step else 1 - fraction
                                   for step, (_, fraction) in zip(corner, places))
                if weight:
                    index = tuple(start + step for step, (start, _) in zip(corner, places))
                    curve += weight * array[index]
            result[quantity] = curve
        return result

    def invert(self, curve, gm_id):
        """Index and fraction along VGS where gm/ID falls through gm_id for the last time.

        pfet_01v8's gm/ID is not monotonic below threshold: at short L it falls, rises
        again and falls (14.3, then 15.3 at L 0.15), so the first fall after the peak can lie
        in weak inversion while the neighbouring lengths give the strong-inversion one. The
        fall nearest strong inversion is the same one on every curve.
        """
        if not (isinstance(gm_id, (int, float, np.floating)) and math.isfinite(gm_id) and gm_id > 0):
            raise TableError(f"gm/ID must be a positive number, not {gm_id}")
        target = math.log(gm_id)
        highest, lowest = math.exp(np.max(curve)), math.exp(curve[-1])
        if target > np.max(curve):
            raise TableError(f"{self.device} at {self.corner}: gm/ID {gm_id:g} is above the "
                             f"largest tabulated {highest:.4g} ({self.path})")
        if target < curve[-1]:
            raise TableError(f"{self.device} at {self.corner}: gm/ID {gm_id:g} is below the "
                             f"smallest tabulated {lowest:.4g} at VGS={self.axes['vgs'][-1]:g} "
                             f"({self.path})")
        for index in range(curve.size - 2, -1, -1):
            if curve[index] >= target >= curve[index + 1]:
                step = curve[index + 1] - curve[index]
                fraction = 0.0 if step == 0 else (target - curve[index]) / step
                return index, fraction
        raise TableError(f"{self.device} at {self.corner}: gm/ID {gm_id:g} is not crossed "
                         f"({self.path})")

    def lookup(self, quantity, L, vgs=None, gm_id=None, vds=0.9, vsb=0.0, w=None):
        """One quantity at L (um), VDS and VSB, and either VGS or gm/ID.

        quantity is vgs or one of QUANTITIES; w is the device width in um and defaults to
        the widest in the table. Given gm/ID, the VGS is the highest at which gm/ID falls
        through it, so on the side of the gm/ID peak toward strong inversion.
        """
        if quantity != "vgs" and quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}; known: vgs, {', '.join(QUANTITIES)}")
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        curves = self.curves(L, self.widest if w is None else w, vds, vsb)
        if gm_id is None:
            index, fraction = self.locate("vgs", vgs)
        else:
            index, fraction = self.invert(curves["gm_id"], gm_id)
        if quantity == "vgs":
            grid = self.axes["vgs"]
            return float(grid[index] + fraction * (grid[index + 1] - grid[index]))
        curve = curves[quantity]
        value = curve[index] + fraction * (curve[index + 1] - curve[index])
        return float(math.exp(value) if quantity in LOGARITHMIC else value)


def bad_line(path, body_lines, start, count):
    for number, line in enumerate(body_lines):
        words = line.split()
        if len(words) != count:
            fail(path, f"line {start + number + 1}: {len(words)} fields, expected {count} (garbled)")
        try:
            [float(word) for word in words]
        except ValueError:
            fail(path, f"line {start + number + 1}: not a number in '{line.strip()}' (garbled)")
    fail(path, "data rows do not parse (garbled)")


def load(device, corner="typical", root=None):
    """The table of one device (nfet_01v8, nfet_01v8_lvt, pfet_01v8) at one corner.

    root defaults to build/gmid, where python3 -m gmid.sweep writes.
    """
    path = table_path(device, corner, root)
    table = Table.read(path)
    if table.device != short_name(device):
        fail(path, f"holds device {table.device}, not {short_name(device)}")
    if table.corner != corner:
        fail(path, f"holds corner {table.corner}, not {corner}")
    return table
