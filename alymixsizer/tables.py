# ==============================================================================
# tables.py    gm/ID device tables from ngspice DC sweeps
# ==============================================================================

import hashlib
import io
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import ngspice
from .files import write_atomic

FOLDER = Path("build/tables")
FORMAT = 2

# ------------------------------------------------------------------------------
# Sweep grid
# ------------------------------------------------------------------------------

DEVICES = {
    "sg13_lv_nmos": {"sign": +1, "inner": "nsg13_lv_nmos"},
    "sg13_lv_pmos": {"sign": -1, "inner": "nsg13_lv_pmos"},
}

CORNERS = ("tt", "ss", "ff")
TEMPS   = (27, -40, 85)

FINGERS_UM = (5.0, 10.0, 20.0)
L_UM       = (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)
VGS        = (0.1, 1.35, 0.025)
VDS        = (0.05, 1.35, 0.05)

# Reference device: two fingers of the swept width. With an even finger count
# the kit model gives a drain area per width that does not depend on the
# count, so the drain capacitance scales with the width.
NG_REF = 2

FINGER_TOLERANCE_UM = 1e-6

# Operating-point values saved at every sweep point
SAVED = ("ids", "gm", "gds", "gmb", "vth", "vdss",
         "cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol", "cjd", "cbd", "sid", "sfl")

# Stored quantities, per metre of width where they scale with it
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdg", "cdb", "sid", "sfl")

# Interpolated on a log scale, because they span decades in weak inversion
LOGARITHMIC = ("id", "gm", "gds", "gmb", "sid", "sfl")

# Files of the kit whose contents fix the tables
KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)


class TableError(ValueError):
    pass


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def kit_version(kit=ngspice.KIT):
    try:
        root = ngspice.kit_root(kit)
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    digest = hashlib.sha256()
    for name in KIT_FILES:
        path = root / name
        if not path.is_file():
            raise TableError(f"kit {kit} lacks {name}")
        digest.update(path.read_bytes())
    return f"{kit} models {digest.hexdigest()[:16]}"


def cores():
    """Cores this process may run on, as nproc counts them (taskset narrows them)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def workers(jobs=None):
    """The pool size: jobs if given, never more than the cores."""
    if jobs is None:
        return cores()
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise TableError(f"jobs must be a whole number of one or more, found {jobs!r}")
    return min(jobs, cores())


def _known(devices, corners):
    for device in devices:
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    for corner in corners:
        if corner not in CORNERS:
            raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")


def _listed(values):
    return ", ".join(f"{value:g}" for value in values)


def finger_index(finger, fingers=FINGERS_UM, source=None):
    """Position of a finger width (um) on a finger axis; off the axis is an error."""
    prefix = f"{source}: " if source else ""
    try:
        width = float(finger)
    except (TypeError, ValueError):
        raise TableError(f"{prefix}finger width {finger!r} is not a number") from None
    offsets = np.abs(np.asarray(fingers, dtype=float) - width)
    if not np.isfinite(width) or offsets.min() > FINGER_TOLERANCE_UM:
        raise TableError(f"{prefix}finger width {width:g} um is off the table axis {_listed(fingers)} um")
    return int(np.argmin(offsets))


def file_name(device, corner, temp):
    return f"{device}_{corner}_{temp}C.npz"


# ------------------------------------------------------------------------------
# Sweep decks
# ------------------------------------------------------------------------------

def _vector(index, device, name):
    return f"@n.xl{index}.{DEVICES[device]['inner']}[{name}]"


def deck(device, corner, temp, finger, kit=ngspice.KIT):
    _known([device], [corner])
    finger = FINGERS_UM[finger_index(finger)]
    try:
        models = ngspice.kit_root(kit) / "libs.tech" / "ngspice" / "models"
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    sign = DEVICES[device]["sign"]
    vectors = ["v(g)", "v(d)"] + [_vector(i, device, name) for i in range(len(L_UM)) for name in SAVED]

    lines = [
        f"* {device} at {corner}, {temp} C, {finger:g} um fingers, swept over VGS, VDS and L",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner}",
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0",
    ]
    for index, length in enumerate(L_UM):
        lines.append(f"xl{index} d g 0 0 {device} w={NG_REF * finger:g}u l={length:g}u ng={NG_REF}")
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc vg {sign * VGS[0]:g} {sign * VGS[1]:g} {sign * VGS[2]:g} "
        f"vd {sign * VDS[0]:g} {sign * VDS[1]:g} {sign * VDS[2]:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(vectors),
        "let sweep_points = length(v(g))",
        "print sweep_points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _columns(path):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: sweep output cannot be read ({error})") from None
    if data.shape[1] != len(names):
        raise TableError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def _arrange(columns, device, finger, source):
    sign = DEVICES[device]["sign"]
    vgs, vds = axis(*VGS), axis(*VDS)
    shape = (len(vds), len(vgs))
    points = shape[0] * shape[1]
    for name in ("v(g)", "v(d)"):
        if name not in columns or len(columns[name]) != points:
            raise TableError(f"{source}: expected {points} sweep points of {name}")
    gate = sign * columns["v(g)"].reshape(shape)
    drain = sign * columns["v(d)"].reshape(shape)
    if np.abs(gate - vgs[None, :]).max() > 1e-6 or np.abs(drain - vds[:, None]).max() > 1e-6:
        raise TableError(f"{source}: the sweep points do not follow the VGS and VDS grid")

    width = NG_REF * finger * 1e-6
    data = {name: np.empty((len(L_UM), len(vgs), len(vds))) for name in QUANTITIES}
    for index in range(len(L_UM)):
        raw = {}
        for name in SAVED:
            key = _vector(index, device, name).lower()
            if key not in columns:
                raise TableError(f"{source}: no column {key}")
            raw[name] = columns[key].reshape(shape).T
        values = {
            "id":    np.abs(raw["ids"]) / width,
            "gm":    raw["gm"] / width,
            "gds":   raw["gds"] / width,
            "gmb":   raw["gmb"] / width,
            "vth":   np.abs(raw["vth"]),
            "vdsat": np.abs(raw["vdss"]),
            "cgg":   (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / width,
            "cgs":   (raw["cgs"] + raw["cgsol"]) / width,
            "cgd":   (raw["cgd"] + raw["cgdol"]) / width,
            "cdg":   (raw["cdg"] + raw["cgdol"]) / width,
            "cdb":   (raw["cjd"] + raw["cbd"]) / width,
            "sid":   raw["sid"] / width,
            "sfl":   raw["sfl"] / width,
        }
        for name, value in values.items():
            data[name][index] = value

    # The noise densities get no floor. Both devices give positive values over
    # the whole grid, and a zero points at a changed model and fails the build.
    for name in LOGARITHMIC:
        if not np.all(data[name] > 0):
            raise TableError(f"{source}: {name} is not positive at every point")
    return data


# ------------------------------------------------------------------------------
# Building
# ------------------------------------------------------------------------------

def _sweep(device, corner, temp, finger, folder, kit):
    text = deck(device, corner, temp, finger, kit)
    try:
        values = ngspice.run(text, folder, expect=["sweep_points"], kit=kit)
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    data = _arrange(_columns(Path(folder) / "sweep.txt"), device, finger, folder)
    if values["sweep_points"] != len(axis(*VGS)) * len(axis(*VDS)):
        raise TableError(f"{folder}: ngspice swept {values['sweep_points']:g} points")
    return data


def pack(data, device, corner, temp, version, fingers=FINGERS_UM):
    """One table as the bytes of its file; data holds each quantity over finger width, L, VGS and VDS."""
    arrays = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
    arrays.update({
        "finger_um": np.array(fingers, dtype=float), "l_um": np.array(L_UM), "vgs": axis(*VGS), "vds": axis(*VDS),
        "format": np.array(FORMAT), "kit": np.array(version),
        "device": np.array(device), "corner": np.array(corner), "temp": np.array(float(temp)),
        "ng_ref": np.array(NG_REF),
    })
    buffer = io.BytesIO()
    np.savez_compressed(buffer, **arrays)
    return buffer.getvalue()


def _write(path, contents):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, contents)


def save(path, data, device, corner, temp, version, fingers=FINGERS_UM):
    _write(path, pack(data, device, corner, temp, version, fingers))


def build(folder=FOLDER, devices=tuple(DEVICES), corners=CORNERS, temps=TEMPS, jobs=None, kit=ngspice.KIT,
          fingers=FINGERS_UM):
    folder = Path(folder)
    version = kit_version(kit)
    _known(devices, corners)
    fingers = tuple(FINGERS_UM[finger_index(finger)] for finger in fingers)
    if len(set(fingers)) != len(fingers) or list(fingers) != sorted(fingers):
        raise TableError(f"finger widths {_listed(fingers)} um must rise without repeats")
    jobs = workers(jobs)

    # Every sweep finishes before any table is written, so a failed run leaves the old tables
    sets = [(device, corner, temp) for device in devices for corner in corners for temp in temps]
    runs = folder / "runs"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {
            (key, finger): pool.submit(_sweep, *key, finger, runs / f"{Path(file_name(*key)).stem}_{finger:g}um", kit)
            for key in sets for finger in fingers
        }
        results = {run: future.result() for run, future in futures.items()}

        # zlib releases the GIL, and the pool compresses the tables in parallel
        stacked = {key: {name: np.stack([results[key, finger][name] for finger in fingers]) for name in QUANTITIES}
                   for key in sets}
        packed = {key: pool.submit(pack, stacked[key], *key, version, fingers) for key in sets}
        contents = {key: future.result() for key, future in packed.items()}

    written = []
    for key in sets:
        path = folder / file_name(*key)
        _write(path, contents[key])
        written.append(path)
    return written


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

class Table:
    def __init__(self, path, check_kit=True, kit=ngspice.KIT):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no table (run make tables)")
        # A damaged member shows only when it is inflated, as zlib.error or worse
        try:
            with np.load(self.path, allow_pickle=False) as stored:
                arrays = {name: stored[name] for name in stored.files}
        except Exception as error:
            raise TableError(f"{self.path}: not a readable table ({type(error).__name__}: {error})") from None

        # The format goes first, so that a table of an older layout asks for a rebuild
        if "format" not in arrays:
            raise TableError(f"{self.path}: lacks format")
        for name in ("format", "temp"):
            if name in arrays and (arrays[name].shape != () or arrays[name].dtype.kind not in "iuf"):
                raise TableError(f"{self.path}: {name} is not a single number")
        if int(arrays["format"]) != FORMAT:
            raise TableError(f"{self.path}: format {int(arrays['format'])}, expected {FORMAT} (run make tables)")

        required = ("finger_um", "l_um", "vgs", "vds", "kit", "device", "corner", "temp") + QUANTITIES
        missing = [name for name in required if name not in arrays]
        if missing:
            raise TableError(f"{self.path}: lacks {', '.join(missing)}")
        for name in ("kit", "device", "corner"):
            if arrays[name].shape != () or arrays[name].dtype.kind != "U":
                raise TableError(f"{self.path}: {name} is not a single string")

        self.kit = str(arrays["kit"])
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.temp = float(arrays["temp"])
        if check_kit and self.kit != kit_version(kit):
            raise TableError(f"{self.path}: built from {self.kit}, the kit now holds "
                             f"{kit_version(kit)} (run make tables)")

        fingers = arrays["finger_um"]
        if fingers.ndim != 1 or fingers.dtype.kind != "f" or len(fingers) < 1 \
                or not np.all(np.isfinite(fingers)) or fingers[0] <= 0 or np.any(np.diff(fingers) <= 0):
            raise TableError(f"{self.path}: axis finger_um is not a rising row of positive widths")
        self.fingers = np.asarray(fingers, dtype=float)
        for name in ("l_um", "vgs", "vds"):
            values = arrays[name]
            if values.ndim != 1 or values.dtype.kind != "f" or len(values) < 4 or np.any(np.diff(values) <= 0):
                raise TableError(f"{self.path}: axis {name} is not a rising row of four numbers or more")
        self.axes = tuple(np.asarray(arrays[name], dtype=float) for name in ("l_um", "vgs", "vds"))

        shape = (len(self.fingers),) + tuple(len(each) for each in self.axes)
        self.grids = {}
        self.scales = {}
        for name in QUANTITIES:
            values = arrays[name]
            if values.shape != shape or values.dtype.kind != "f" or not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} does not fill the {shape} grid of finger width, L, "
                                 f"VGS and VDS with numbers")
            # The cubic solver works to an absolute tolerance, so values in F/m are scaled to order one
            scale = 1.0
            if name in LOGARITHMIC:
                if not np.all(values > 0):
                    raise TableError(f"{self.path}: {name} is not positive at every point")
                values = np.log(values)
            elif np.abs(values).max() > 0:
                scale = float(np.abs(values).max())
            self.scales[name] = scale
            self.grids[name] = values / scale
        self.interpolators = {}

    # A cubic fit takes up to a few tenths of a second, and each is made on first use
    def _interpolator(self, name, index):
        key = (name, index)
        if key not in self.interpolators:
            self.interpolators[key] = RegularGridInterpolator(self.axes, self.grids[name][index], method="cubic")
        return self.interpolators[key]

    def _evaluate(self, name, index, points):
        value = self._interpolator(name, index)(points) * self.scales[name]
        return np.exp(value) if name in LOGARITHMIC else value

    def _finger(self, finger):
        return finger_index(finger, self.fingers, self.path)

    def _inside(self, name, value, values):
        low, high = values[0], values[-1]
        if not np.isfinite(value) or value < low - 1e-9 or value > high + 1e-9:
            raise TableError(f"{self.path}: {name} = {value:g} lies outside the swept {low:g} to {high:g}")
        return min(max(value, low), high)

    def _all_inside(self, name, values, axis_values):
        low, high = axis_values[0], axis_values[-1]
        outside = ~np.isfinite(values) | (values < low - 1e-9) | (values > high + 1e-9)
        if np.any(outside):
            value = values[outside].flat[0]
            raise TableError(f"{self.path}: {name} = {value:g} lies outside the swept {low:g} to {high:g}")
        return np.clip(values, low, high)

    def at(self, l, vgs, vds, finger):
        """Figures per metre of width at L (m), |VGS| and |VDS| (V) and a finger width (um) of the axis."""
        index = self._finger(finger)
        point = np.array([[self._inside("L (um)", l * 1e6, self.axes[0]),
                           self._inside("VGS", vgs, self.axes[1]),
                           self._inside("VDS", vds, self.axes[2])]])
        figures = {name: float(self._evaluate(name, index, point)[0]) for name in QUANTITIES}
        figures["gm_id"] = figures["gm"] / figures["id"]
        figures["gm_gds"] = figures["gm"] / figures["gds"]
        figures["ft"] = figures["gm"] / (2 * np.pi * figures["cgg"])
        figures.update({"l": l, "vgs": vgs, "vds": vds, "finger": float(self.fingers[index])})
        return figures

    def values(self, name, finger, l, vgs, vds):
        """One quantity per metre of width over broadcast arrays of |VGS| and |VDS| (V), at L (m) and finger (um)."""
        if name not in QUANTITIES:
            raise TableError(f"{self.path}: no quantity {name!r}, expected one of {', '.join(QUANTITIES)}")
        index = self._finger(finger)
        if np.ndim(l) != 0:
            raise TableError(f"{self.path}: L takes one value, found an array of shape {np.shape(l)}")
        length = self._inside("L (um)", float(l) * 1e6, self.axes[0])
        try:
            gate, drain = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        except ValueError as error:
            raise TableError(f"{self.path}: VGS and VDS do not broadcast ({error})") from None
        gate = self._all_inside("VGS", gate, self.axes[1])
        drain = self._all_inside("VDS", drain, self.axes[2])
        points = np.column_stack([np.full(gate.size, length), gate.ravel(), drain.ravel()])
        return self._evaluate(name, index, points).reshape(gate.shape)

    def gm_id_curve(self, l, vds, finger):
        index = self._finger(finger)
        point_l = self._inside("L (um)", l * 1e6, self.axes[0])
        point_vds = self._inside("VDS", vds, self.axes[2])
        vgs = self.axes[1]
        points = np.column_stack([np.full_like(vgs, point_l), vgs, np.full_like(vgs, point_vds)])
        ratio = np.exp(self._interpolator("gm", index)(points) - self._interpolator("id", index)(points))
        return vgs, ratio

    def at_gmid(self, l, gm_id, vds, finger):
        """Figures at the VGS above the gm/ID peak where gm/ID equals gm_id."""
        vgs, ratio = self.gm_id_curve(l, vds, finger)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not np.isfinite(gm_id) or gm_id > falling[0] or gm_id < falling.min():
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} lies outside {falling.min():.3g} to "
                             f"{falling[0]:.3g} at L = {l * 1e6:g} um, VDS = {vds:g} V, {finger:g} um fingers")
        below = np.nonzero(falling <= gm_id)[0]
        last = peak + int(below[0])
        if last == peak:
            return self.at(l, float(vgs[peak]), vds, finger)

        index = self._finger(finger)
        length = self._inside("L (um)", l * 1e6, self.axes[0])
        drain = self._inside("VDS", vds, self.axes[2])

        def excess(voltage):
            point = np.array([[length, voltage, drain]])
            logarithm = self._interpolator("gm", index)(point) - self._interpolator("id", index)(point)
            return float(np.exp(logarithm[0])) - gm_id

        # A target on a grid value can leave no sign change after rounding
        low, high = float(vgs[last - 1]), float(vgs[last])
        if excess(high) >= 0:
            return self.at(l, high, vds, finger)
        if excess(low) <= 0:
            return self.at(l, low, vds, finger)
        voltage = brentq(excess, low, high, xtol=1e-6)
        return self.at(l, voltage, vds, finger)


def load(device, corner="tt", temp=27, folder=FOLDER, check_kit=True, kit=ngspice.KIT):
    if kit != ngspice.KIT:
        raise TableError(f"unknown kit {kit!r}, tables exist only for {ngspice.KIT}")
    _known([device], [corner])
    table = Table(Path(folder) / file_name(device, corner, temp), check_kit, kit)
    if (table.device, table.corner, table.temp) != (device, corner, float(temp)):
        raise TableError(f"{table.path}: holds {table.device} at {table.corner}, {table.temp:g} C")
    return table
