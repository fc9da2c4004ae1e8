# ==============================================================================
# test_tables.py    gm/ID tables against analytic data and ngspice
# ==============================================================================

import math
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy as np
import pytest

from alymixsizer import ngspice, tables

ROOT   = Path(__file__).resolve().parents[1]
BUILT  = ROOT / "build" / "tables"
DEVICE = "sg13_lv_nmos"


# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------

# ln(gm/ID) is quadratic in VGS and ln(ID) linear in every axis, which the cubic
# interpolation reproduces, giving each lookup a closed-form answer. ID rises
# with the finger width, so a lookup at the wrong finger width is seen.
PEAK_GM_ID = 25.0
CURVATURE  = 4.0
EARLY      = 0.1
LATE       = 1.1

LENGTH_MID = 0.3e-6
VDS_MID    = 0.6
FINGER     = 5.0

FINGERS = np.array(tables.FINGERS_UM)
GRID    = (FINGERS, np.array(tables.L_UM), tables.axis(*tables.VGS), tables.axis(*tables.VDS))
COARSE  = (FINGERS, np.array([0.13, 0.2, 0.5, 1.0]), np.array([0.1, 0.5, 0.9, 1.35]),
           np.array([0.05, 0.5, 0.9, 1.35]))


def _log_id(l_um, vgs, vds, finger=FINGER):
    return math.log(10.0) + 3.0 * vgs - 0.5 * l_um + 0.1 * vds + 0.02 * finger


def _gm_id(vgs, peak):
    return PEAK_GM_ID * np.exp(-CURVATURE * (vgs - peak) ** 2)


def _vgs_at(gm_id, peak):
    return peak + math.sqrt(math.log(PEAK_GM_ID / gm_id) / CURVATURE)


def _synthetic(peak, axes=GRID):
    finger, l_um, vgs, vds = np.meshgrid(*axes, indexing="ij")
    current = np.exp(_log_id(l_um, vgs, vds, finger))
    return {
        "id":    current,
        "gm":    current * _gm_id(vgs, peak),
        "gds":   current * math.exp(-2.0),
        "gmb":   current * math.exp(-1.5),
        "vth":   0.3 + 0.05 * l_um,
        "vdsat": 0.1 + 0.5 * vgs,
        "cgg":   1.0e-9 * l_um,
        "cgs":   0.7e-9 * l_um,
        "cgd":   np.full(l_um.shape, 0.3e-9),
        "cdg":   np.full(l_um.shape, 0.5e-9),
        "cdb":   np.full(l_um.shape, 0.2e-9),
        "sid":   current * math.exp(-44.0),
        "sfl":   current * np.exp(-30.0 - 2.0 * l_um),
    }


def _write(folder, data, device=DEVICE, corner="tt", temp=27, version=None):
    path = Path(folder) / tables.file_name(DEVICE, "tt", 27)
    tables.save(path, data, device, corner, temp, version or tables.kit_version())
    return path


# Tables that fail on their labels are stored on a coarse grid, because a
# full-grid table takes seconds to load on a busy machine
def _write_coarse(folder, device=DEVICE, corner="tt", temp=27, version=None):
    arrays = {name: np.asarray(values) for name, values in _synthetic(EARLY, COARSE).items()}
    arrays.update({
        "finger_um": COARSE[0], "l_um": COARSE[1], "vgs": COARSE[2], "vds": COARSE[3],
        "format": np.array(tables.FORMAT), "kit": np.array(version or tables.kit_version()),
        "device": np.array(device), "corner": np.array(corner), "temp": np.array(float(temp)),
    })
    np.savez(Path(folder) / tables.file_name(DEVICE, "tt", 27), **arrays)


def _stored(path):
    with np.load(path) as stored:
        return {name: stored[name] for name in stored.files}


def _load(folder):
    return tables.load(DEVICE, "tt", 27, folder=folder)


@pytest.fixture(scope="module")
def early(tmp_path_factory):
    folder = tmp_path_factory.mktemp("early")
    _write(folder, _synthetic(EARLY))
    return _load(folder)


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    folder = tmp_path_factory.mktemp("late")
    _write(folder, _synthetic(LATE))
    return _load(folder)


# ------------------------------------------------------------------------------
# Grid edges and interpolation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis, l, vgs, vds", [
    (r"L \(um\)", 0.1299e-6, 0.6,    0.6),
    (r"L \(um\)", 1.0001e-6, 0.6,    0.6),
    ("VGS",       0.3e-6,    0.0999, 0.6),
    ("VGS",       0.3e-6,    1.3501, 0.6),
    ("VDS",       0.3e-6,    0.6,    0.0499),
    ("VDS",       0.3e-6,    0.6,    1.3501),
])
def test_point_off_the_grid_fails_naming_the_axis(early, axis, l, vgs, vds):
    with pytest.raises(tables.TableError, match=rf"{axis} = \S+ lies outside"):
        early.at(l, vgs, vds, FINGER)


@pytest.mark.parametrize("l", [0.13e-6, 1.0e-6])
@pytest.mark.parametrize("vgs", [0.1, 1.35])
@pytest.mark.parametrize("vds", [0.05, 1.35])
def test_grid_edges_give_the_stored_values(early, l, vgs, vds):
    figures = early.at(l, vgs, vds, FINGER)
    assert figures["id"] == pytest.approx(math.exp(_log_id(l * 1e6, vgs, vds)), rel=1e-4)
    assert figures["gm_id"] == pytest.approx(_gm_id(vgs, EARLY), rel=1e-4)


def test_values_between_grid_points_follow_the_analytic_data(early):
    figures = early.at(0.32e-6, 0.612, 0.63, FINGER)
    assert figures["id"] == pytest.approx(math.exp(_log_id(0.32, 0.612, 0.63)), rel=1e-4)
    assert figures["gm_id"] == pytest.approx(_gm_id(0.612, EARLY), rel=1e-4)
    assert figures["gm_gds"] == pytest.approx(_gm_id(0.612, EARLY) * math.exp(2.0), rel=1e-4)
    assert figures["vdsat"] == pytest.approx(0.1 + 0.5 * 0.612, rel=1e-4)
    assert figures["ft"] == pytest.approx(figures["gm"] / (2 * math.pi * 0.32e-9), rel=1e-4)
    assert figures["sid"] == pytest.approx(figures["id"] * math.exp(-44.0), rel=1e-4)
    assert figures["sfl"] == pytest.approx(figures["id"] * math.exp(-30.0 - 2.0 * 0.32), rel=1e-4)


# ------------------------------------------------------------------------------
# Finger width
# ------------------------------------------------------------------------------

# Finger widths are never interpolated, so each gives its own stored values
@pytest.mark.parametrize("finger", tables.FINGERS_UM)
def test_each_finger_width_gives_its_own_values(early, finger):
    figures = early.at(0.32e-6, 0.612, 0.63, finger)
    assert figures["id"] == pytest.approx(math.exp(_log_id(0.32, 0.612, 0.63, finger)), rel=1e-4)
    assert figures["finger"] == finger
    point = early.at_gmid(LENGTH_MID, 10.0, VDS_MID, finger)
    assert point["id"] == pytest.approx(math.exp(_log_id(0.3, point["vgs"], VDS_MID, finger)), rel=1e-4)


def test_finger_width_within_the_tolerance_is_taken(early):
    assert early.at(0.32e-6, 0.612, 0.63, 10.0 + 5e-7)["id"] == early.at(0.32e-6, 0.612, 0.63, 10.0)["id"]


@pytest.mark.parametrize("finger, shown", [(7, "7"), (10.00001, "10"), (0.0, "0"), (40.0, "40"), (math.nan, "nan")])
def test_finger_width_off_the_axis_fails(early, finger, shown):
    message = rf"finger width {shown} um is off the table axis 5, 10, 20 um"
    with pytest.raises(tables.TableError, match=message):
        early.at(0.32e-6, 0.612, 0.63, finger)
    with pytest.raises(tables.TableError, match=message):
        early.at_gmid(LENGTH_MID, 10.0, VDS_MID, finger)
    with pytest.raises(tables.TableError, match=message):
        early.gm_id_curve(LENGTH_MID, VDS_MID, finger)
    with pytest.raises(tables.TableError, match=message):
        early.values("id", finger, LENGTH_MID, 0.6, 0.6)


def test_finger_width_that_is_no_number_fails(early):
    with pytest.raises(tables.TableError, match="finger width 'five' is not a number"):
        early.at(0.32e-6, 0.612, 0.63, "five")


# ------------------------------------------------------------------------------
# Vectorised lookups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["id", "gm", "sid", "sfl", "vdsat", "cgg", "cdb"])
@pytest.mark.parametrize("finger", [5.0, 20.0])
def test_vectorised_values_agree_with_single_lookups(early, name, finger):
    vgs = np.array([[0.1], [0.4123], [0.612], [1.35]])
    vds = np.array([0.05, 0.63, 1.2])
    values = early.values(name, finger, 0.32e-6, vgs, vds)
    assert values.shape == (4, 3)
    for row, gate in enumerate(vgs[:, 0]):
        for column, drain in enumerate(vds):
            expected = early.at(0.32e-6, float(gate), float(drain), finger)[name]
            assert values[row, column] == pytest.approx(expected, rel=1e-12, abs=1e-30)


def test_vectorised_values_take_scalars_and_lists(early):
    value = early.values("id", FINGER, 0.32e-6, 0.612, 0.63)
    assert value.shape == ()
    assert float(value) == pytest.approx(math.exp(_log_id(0.32, 0.612, 0.63)), rel=1e-4)
    assert early.values("vth", FINGER, 0.32e-6, [0.5, 0.6], 0.63).shape == (2,)


@pytest.mark.parametrize("arguments, message", [
    (("id", FINGER, 0.3e-6, np.array([0.5, 1.3501]), 0.6), "VGS = 1.3501 lies outside"),
    (("id", FINGER, 0.3e-6, 0.6, np.array([[0.6], [0.0499]])), "VDS = 0.0499 lies outside"),
    (("id", FINGER, 0.3e-6, np.array([0.5, np.nan]), 0.6), "VGS = nan lies outside"),
    (("id", FINGER, 1.0001e-6, 0.6, 0.6), r"L \(um\) = 1.0001 lies outside"),
    (("id", FINGER, np.array([0.3e-6, 0.4e-6]), 0.6, 0.6), "L takes one value"),
    (("id", FINGER, 0.3e-6, np.zeros(3) + 0.6, np.zeros(2) + 0.6), "do not broadcast"),
    (("gm_id", FINGER, 0.3e-6, 0.6, 0.6), "no quantity 'gm_id'"),
], ids=["vgs-high", "vds-low", "vgs-nan", "l-long", "l-array", "no-broadcast", "unknown-quantity"])
def test_vectorised_values_out_of_range_fail(early, arguments, message):
    with pytest.raises(tables.TableError, match=message):
        early.values(*arguments)


# ------------------------------------------------------------------------------
# gm/ID inversion
# ------------------------------------------------------------------------------

# A lookup that took the wrong branch or the wrong neighbour fails on one of
# the two tables, whose peaks lie at the lowest VGS and near the top
@pytest.mark.parametrize("name, peak, gm_id", [
    ("early", EARLY, 22.0),
    ("early", EARLY, 10.0),
    ("early", EARLY, 1.0),
    ("late",  LATE,  22.0),
    ("late",  LATE,  20.0),
])
def test_gm_id_lookup_lands_on_the_falling_branch(request, name, peak, gm_id):
    figures = request.getfixturevalue(name).at_gmid(LENGTH_MID, gm_id, VDS_MID, FINGER)
    assert figures["vgs"] == pytest.approx(_vgs_at(gm_id, peak), abs=1e-4)
    assert figures["gm_id"] == pytest.approx(gm_id, rel=1e-4)


def test_gm_id_on_the_rising_branch_only_fails(early, late):
    assert early.at_gmid(LENGTH_MID, 10.0, VDS_MID, FINGER)["vgs"] == pytest.approx(_vgs_at(10.0, EARLY), abs=1e-4)
    with pytest.raises(tables.TableError, match="gm/ID = 10 lies outside"):
        late.at_gmid(LENGTH_MID, 10.0, VDS_MID, FINGER)


@pytest.mark.parametrize("name, peak", [("early", EARLY), ("late", LATE)])
def test_gm_id_past_either_end_of_the_falling_branch_fails(request, name, peak):
    table = request.getfixturevalue(name)
    top = PEAK_GM_ID
    bottom = float(_gm_id(1.35, peak))

    for target in (top * 1.001, bottom * 0.999):
        with pytest.raises(tables.TableError, match="lies outside"):
            table.at_gmid(LENGTH_MID, target, VDS_MID, FINGER)

    for target in (top * 0.999, bottom * 1.001):
        assert table.at_gmid(LENGTH_MID, target, VDS_MID, FINGER)["vgs"] == pytest.approx(_vgs_at(target, peak), abs=1e-4)


def test_gm_id_equal_to_a_grid_value_gives_that_grid_vgs(early):
    vgs, ratio = early.gm_id_curve(LENGTH_MID, VDS_MID, FINGER)
    for index in range(1, len(vgs)):
        figures = early.at_gmid(LENGTH_MID, float(ratio[index]), VDS_MID, FINGER)
        assert figures["vgs"] == pytest.approx(vgs[index], abs=1e-5)


# ------------------------------------------------------------------------------
# Broken table files
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        _load(tmp_path)


def test_random_bytes_fail(tmp_path):
    (tmp_path / tables.file_name(DEVICE, "tt", 27)).write_bytes(np.random.default_rng(1).bytes(4096))
    with pytest.raises(tables.TableError, match="not a readable table"):
        _load(tmp_path)


def test_truncated_table_fails(tmp_path):
    path = _write(tmp_path, _synthetic(EARLY))
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        _load(tmp_path)


def test_damaged_compressed_member_fails(tmp_path):
    path = _write(tmp_path, _synthetic(EARLY))
    with zipfile.ZipFile(path) as archive:
        member = archive.getinfo("id.npy")
    raw = bytearray(path.read_bytes())

    # 0xFF opens a deflate block of the reserved type, which zlib rejects
    start = member.header_offset + 30 + len(member.filename) + len(member.extra)
    raw[start:start + member.compress_size] = b"\xff" * member.compress_size
    path.write_bytes(bytes(raw))

    with pytest.raises(tables.TableError, match="not a readable table"):
        _load(tmp_path)


def _rewrite(path, **changes):
    arrays = _stored(path)
    for name, value in changes.items():
        if value is None:
            del arrays[name]
        else:
            arrays[name] = value
    np.savez(path, **arrays)


def _ragged(data):
    return data["id"][..., :-1]


def _with_nan(data):
    values = data["gm"].copy()
    values[1, 3, 20, 10] = np.nan
    return values


def _with_zero(data):
    values = data["sfl"].copy()
    values[2, 0, 0, 0] = 0.0
    return values


@pytest.mark.parametrize("name, change, message", [
    ("cdb",       lambda data: None,             "lacks cdb"),
    ("sid",       lambda data: None,             "lacks sid"),
    ("vgs",       lambda data: None,             "lacks vgs"),
    ("finger_um", lambda data: None,             "lacks finger_um"),
    ("finger_um", lambda data: FINGERS[::-1],    "axis finger_um is not a rising row"),
    ("id",        _ragged,                       "id does not fill"),
    ("gm",        _with_nan,                     "gm does not fill"),
    ("sfl",       _with_zero,                    "sfl is not positive at every point"),
    ("cgg",       lambda data: data["cgg"][0],   r"cgg does not fill the \(3, 13, 51, 27\) grid of finger width"),
    ("format",    lambda data: np.array(3),      r"format 3, expected 2 \(run make tables\)"),
    ("format",    lambda data: None,             "lacks format"),
])
def test_damaged_contents_fail(tmp_path, name, change, message):
    data = _synthetic(EARLY)
    path = _write(tmp_path, data)
    _rewrite(path, **{name: change(data)})
    with pytest.raises(tables.TableError, match=message):
        _load(tmp_path)


@pytest.mark.parametrize("name, value", [
    pytest.param("format", np.array("one"), id="format-text"),
    pytest.param("temp",   np.array("hot"), id="temp-text"),
    pytest.param("format", np.array([1, 1]), id="format-pair"),
    pytest.param("l_um",   np.array(0.13),  id="l-scalar"),
])
def test_fields_of_the_wrong_kind_fail(tmp_path, name, value):
    path = _write(tmp_path, _synthetic(EARLY))
    _rewrite(path, **{name: value})
    with pytest.raises(tables.TableError):
        _load(tmp_path)


# A table of format 1 holds the 5 um fingers only, without the finger axis
def test_table_of_format_1_fails_with_a_call_for_a_rebuild(tmp_path):
    arrays = {name: values[0] for name, values in _synthetic(EARLY, COARSE).items() if name not in ("sid", "sfl")}
    arrays.update({
        "l_um": COARSE[1], "vgs": COARSE[2], "vds": COARSE[3],
        "format": np.array(1), "kit": np.array(tables.kit_version()),
        "device": np.array(DEVICE), "corner": np.array("tt"), "temp": np.array(27.0),
        "w_ref_um": np.array(10.0), "ng_ref": np.array(2),
    })
    np.savez(tmp_path / tables.file_name(DEVICE, "tt", 27), **arrays)
    with pytest.raises(tables.TableError, match=r"format 1, expected 2 \(run make tables\)"):
        _load(tmp_path)


def test_sweep_output_with_a_noise_value_of_zero_fails():
    vgs, vds = tables.axis(*tables.VGS), tables.axis(*tables.VDS)
    gate, drain = np.meshgrid(vgs, vds)
    columns = {"v(g)": gate.ravel(), "v(d)": drain.ravel()}
    for index in range(len(tables.L_UM)):
        for name in tables.SAVED:
            columns[tables._vector(index, DEVICE, name).lower()] = np.full(gate.size, 1e-3)
    assert tables._arrange(columns, DEVICE, 10.0, "sweep")["sid"].shape == (len(tables.L_UM), len(vgs), len(vds))

    columns[tables._vector(4, DEVICE, "sfl").lower()][100] = 0.0
    with pytest.raises(tables.TableError, match="sweep: sfl is not positive at every point"):
        tables._arrange(columns, DEVICE, 10.0, "sweep")


@pytest.mark.parametrize("device, corner, temp", [
    ("sg13_lv_pmos", "tt", 27),
    (DEVICE,         "ff", 27),
    (DEVICE,         "tt", 85),
])
def test_table_of_another_device_corner_or_temp_fails(tmp_path, device, corner, temp):
    _write_coarse(tmp_path, device, corner, temp)
    with pytest.raises(tables.TableError, match="holds"):
        _load(tmp_path)


def test_table_of_another_kit_version_fails_unless_unchecked(tmp_path):
    _write_coarse(tmp_path, version="ihp-sg13g2 models 0000000000000000")
    with pytest.raises(tables.TableError, match="built from ihp-sg13g2 models 0000000000000000"):
        _load(tmp_path)
    assert tables.load(DEVICE, "tt", 27, folder=tmp_path, check_kit=False).kit.endswith("0000000000000000")


def test_unknown_kit_device_and_corner_fail(tmp_path):
    _write_coarse(tmp_path)
    with pytest.raises(tables.TableError, match="unknown kit 'nokit'"):
        tables.load(DEVICE, folder=tmp_path, kit="nokit")
    with pytest.raises(tables.TableError, match="unknown device 'sg13_hv_nmos'"):
        tables.load("sg13_hv_nmos", folder=tmp_path)
    with pytest.raises(tables.TableError, match="unknown corner 'sf'"):
        tables.load(DEVICE, "sf", folder=tmp_path)

    with pytest.raises(tables.TableError, match="unknown kit 'nokit'"):
        tables.build(tmp_path / "built", (DEVICE,), ("tt",), (27,), jobs=1, kit="nokit")
    with pytest.raises(tables.TableError, match="unknown device 'sg13_hv_nmos'"):
        tables.build(tmp_path / "built", ("sg13_hv_nmos",), ("tt",), (27,), jobs=1)
    with pytest.raises(tables.TableError, match="unknown corner 'sf'"):
        tables.build(tmp_path / "built", (DEVICE,), ("sf",), (27,), jobs=1)
    with pytest.raises(tables.TableError, match="finger width 7 um is off the table axis 5, 10, 20 um"):
        tables.build(tmp_path / "built", (DEVICE,), ("tt",), (27,), jobs=1, fingers=(5.0, 7.0))
    with pytest.raises(tables.TableError, match="finger widths 10, 5 um must rise without repeats"):
        tables.build(tmp_path / "built", (DEVICE,), ("tt",), (27,), jobs=1, fingers=(10.0, 5.0))
    assert not (tmp_path / "built").exists()


# ------------------------------------------------------------------------------
# Built tables against ngspice
# ------------------------------------------------------------------------------

LENGTH_UM = 0.32
VGS_ON    = 0.612
VDS_ON    = 0.63
BETWEEN   = (LENGTH_UM, VGS_ON, VDS_ON)
ON_GRID   = (0.3, 0.6, 0.6)

DC_TOLERANCE  = 0.02
CAP_TOLERANCE = 0.05

# Bias of architecture section 5.2, where direct operating points give ID/W
# per finger width
SECTION     = (0.3, 0.424, 0.6)
SECTION_IDW = {5.0: 9.04, 10.0: 11.02, 20.0: 13.46}
TIGHT       = dict.fromkeys(("id", "gm", "gds", "cgg", "cgd", "cdb", "sid", "sfl"), 0.005)

PROBE = """* {device} at {corner}, {temp} C, {finger:g} um fingers, operating point and capacitances
.lib {models} mos_{corner}
.temp {temp}
vg g 0 dc {gate} ac 0
vd d 0 dc {drain} ac 0
vb b 0 0
xm1 d g 0 b {device} w={width:g}u l={length:g}u ng={fingers}
.control
set num_threads=1
op
let gm  = @n.xm1.{inner}[gm]
let gds = @n.xm1.{inner}[gds]
let id  = abs(@n.xm1.{inner}[ids])
let sid = @n.xm1.{inner}[sid]
let sfl = @n.xm1.{inner}[sfl]
print gm gds id sid sfl
alter vg ac = 1
ac lin 1 1meg 1meg
let cgg = -imag(i(vg)) / (2 * pi * 1e6)
let cdg = imag(i(vd)) / (2 * pi * 1e6)
print cgg cdg
alter vg ac = 0
alter vd ac = 1
ac lin 1 1meg 1meg
let cgd = imag(i(vg)) / (2 * pi * 1e6)
let cdb = imag(i(vb)) / (2 * pi * 1e6)
print cgd cdb
.endc
.end
"""


@pytest.fixture(scope="module")
def built():
    loaded = {}

    def table(device, corner="tt", temp=27):
        key = (device, corner, temp)
        if key not in loaded:
            path = BUILT / tables.file_name(*key)
            assert path.is_file(), f"{path} is missing (run make tables)"
            loaded[key] = tables.load(*key, folder=BUILT)
        return loaded[key]

    return table


def _simulated(folder, device, corner="tt", temp=27, bias=BETWEEN, finger=FINGER):
    length, vgs, vds = bias
    sign = tables.DEVICES[device]["sign"]
    deck = PROBE.format(
        device=device, corner=corner, temp=temp, finger=finger,
        models=ngspice.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
        gate=sign * vgs, drain=sign * vds,
        width=tables.NG_REF * finger, length=length, fingers=tables.NG_REF,
        inner=tables.DEVICES[device]["inner"],
    )
    return ngspice.run(deck, Path(folder) / f"{device}_{corner}_{temp}_{length:g}_{vgs:g}_{finger:g}um",
                       expect=["gm", "gds", "id", "sid", "sfl", "cgg", "cdg", "cgd", "cdb"])


def _errors(table, simulated, names, bias=BETWEEN, finger=FINGER, drawn=None):
    """Table against simulation; drawn is the finger width of the simulated device when it differs."""
    length, vgs, vds = bias
    figures = table.at(length * 1e-6, vgs, vds, finger)
    width = tables.NG_REF * (drawn or finger) * 1e-6
    errors = {name: figures[name] * width / simulated[name] - 1 for name in names}
    print(f"{table.device} {table.corner} {table.temp:g} C at L {length:g} um, VGS {vgs:g} V, VDS {vds:g} V, "
          f"table {finger:g} um, drawn {drawn or finger:g} um fingers: "
          + ", ".join(f"{name} {100 * error:+.3f}%" for name, error in errors.items()))
    return errors


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_table_matches_the_operating_point(tmp_path, built, device):
    errors = _errors(built(device), _simulated(tmp_path, device), ("gm", "gds", "id", "sid", "sfl"))
    assert all(abs(error) < DC_TOLERANCE for error in errors.values()), errors


# A 5 % limit catches a factor of two and a missing overlap term, which is
# about a sixth of cgg and most of cgd and cdg at this bias. A bias on the
# grid tells an interpolation error from a difference of definition.
@pytest.mark.parametrize("bias", [BETWEEN, ON_GRID], ids=["between", "on_grid"])
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_table_matches_the_ac_capacitances(tmp_path, built, device, bias):
    simulated = _simulated(tmp_path, device, bias=bias)
    errors = _errors(built(device), simulated, ("cgg", "cgd", "cdg", "cdb"), bias)
    assert all(abs(error) < CAP_TOLERANCE for error in errors.values()), errors


# The same device read at 5 um or 20 um fingers misses ID by more than the
# limit, so the limits catch the wrong finger width as well as a factor of two
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_ten_um_fingers_match_the_operating_point(tmp_path, built, device):
    table = built(device)
    simulated = _simulated(tmp_path, device, bias=SECTION, finger=10.0)
    errors = _errors(table, simulated, TIGHT, SECTION, 10.0)
    assert all(abs(errors[name]) < limit for name, limit in TIGHT.items()), errors

    for finger in (5.0, 20.0):
        wrong = _errors(table, simulated, ("id", "gm", "sfl"), SECTION, finger, drawn=10.0)
        assert all(abs(wrong[name]) > 2 * TIGHT[name] for name in wrong), wrong


@pytest.mark.parametrize("finger", tables.FINGERS_UM)
def test_current_per_width_follows_the_finger_width(built, finger):
    length, vgs, vds = SECTION
    figures = built(DEVICE).at(length * 1e-6, vgs, vds, finger)
    assert figures["id"] == pytest.approx(SECTION_IDW[finger], rel=0.01)


def test_corner_reaches_the_tables(tmp_path, built):
    fast = built(DEVICE, "ff").at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON, FINGER)
    typical = built(DEVICE, "tt").at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON, FINGER)
    assert fast["id"] > 1.2 * typical["id"]

    errors = _errors(built(DEVICE, "ff"), _simulated(tmp_path, DEVICE, "ff"), ("gm", "gds", "id"))
    assert all(abs(error) < DC_TOLERANCE for error in errors.values()), errors


def test_temperature_reaches_the_tables(tmp_path, built):
    hot = built(DEVICE, "tt", 85).at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON, FINGER)
    room = built(DEVICE, "tt", 27).at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON, FINGER)
    assert hot["gm"] < 0.95 * room["gm"]

    errors = _errors(built(DEVICE, "tt", 85), _simulated(tmp_path, DEVICE, "tt", 85), ("gm", "gds", "id"))
    assert all(abs(error) < DC_TOLERANCE for error in errors.values()), errors


# ------------------------------------------------------------------------------
# Sweep decks and builds
# ------------------------------------------------------------------------------

def test_sweep_deck_opens_its_control_block_on_one_thread():
    lines = tables.deck(DEVICE, "tt", 27, 10.0).splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert ngspice.ONE_THREAD.search("\n".join(lines))


def test_sweep_deck_draws_two_fingers_of_the_finger_width():
    devices = [line for line in tables.deck(DEVICE, "tt", 27, 20.0).splitlines() if line.startswith("xl")]
    assert len(devices) == len(tables.L_UM)
    assert all(" w=40u " in line and line.endswith(" ng=2") for line in devices)


@pytest.mark.parametrize("jobs, cores, expected", [(2, 4, 2), (8, 4, 4), (None, 4, 4), (3, 3, 3)])
def test_pool_takes_the_smaller_of_jobs_and_cores(monkeypatch, jobs, cores, expected):
    monkeypatch.setattr(tables, "cores", lambda: cores)
    assert tables.workers(jobs) == expected


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2"])
def test_pool_refuses_a_bad_job_count(jobs):
    with pytest.raises(tables.TableError, match="jobs must be a whole number"):
        tables.workers(jobs)


def test_cores_follow_the_affinity_that_taskset_sets():
    # nproc and the pool count the cores the process may use, not the machine's
    script = "from alymixsizer import tables; print(tables.cores(), tables.workers(8))"
    result = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", script],
                            capture_output=True, text=True, check=True, cwd=ROOT)
    assert result.stdout.split() == ["1", "1"]


def test_build_gives_the_same_table_on_one_and_two_jobs(tmp_path):
    # Two temperatures at two finger widths on two jobs make two sweeps run at once
    fingers = (5.0, 10.0)
    single = tables.build(tmp_path / "single", (DEVICE,), ("tt",), (27,), jobs=1, fingers=fingers)
    double = tables.build(tmp_path / "double", (DEVICE,), ("tt",), (27, 85), jobs=2, fingers=fingers)
    assert [path.name for path in single] == [tables.file_name(DEVICE, "tt", 27)]
    deck = tmp_path / "double" / "runs" / "sg13_lv_nmos_tt_27C_10um" / "run.sp"
    assert deck.read_text() == tables.deck(DEVICE, "tt", 27, 10.0)

    first, second = _stored(single[0]), _stored(double[0])
    assert sorted(first) == sorted(second)
    for name in first:
        assert np.array_equal(first[name], second[name]), name
    assert list(first["finger_um"]) == list(fingers)

    # The finger widths stay in their order, as ID/W of section 5.2 shows
    table = tables.load(DEVICE, "tt", 27, folder=tmp_path / "single")
    length, vgs, vds = SECTION
    for finger in fingers:
        assert table.at(length * 1e-6, vgs, vds, finger)["id"] == pytest.approx(SECTION_IDW[finger], rel=0.01)
