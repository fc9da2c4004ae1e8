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
# interpolation reproduces, giving each lookup a closed-form answer
PEAK_GM_ID = 25.0
CURVATURE  = 4.0
EARLY      = 0.1
LATE       = 1.1

LENGTH_MID = 0.3e-6
VDS_MID    = 0.6

GRID   = (np.array(tables.L_UM), tables.axis(*tables.VGS), tables.axis(*tables.VDS))
COARSE = (np.array([0.13, 0.2, 0.5, 1.0]), np.array([0.1, 0.5, 0.9, 1.35]), np.array([0.05, 0.5, 0.9, 1.35]))


def _log_id(l_um, vgs, vds):
    return math.log(10.0) + 3.0 * vgs - 0.5 * l_um + 0.1 * vds


def _gm_id(vgs, peak):
    return PEAK_GM_ID * np.exp(-CURVATURE * (vgs - peak) ** 2)


def _vgs_at(gm_id, peak):
    return peak + math.sqrt(math.log(PEAK_GM_ID / gm_id) / CURVATURE)


def _synthetic(peak, axes=GRID):
    l_um, vgs, vds = np.meshgrid(*axes, indexing="ij")
    current = np.exp(_log_id(l_um, vgs, vds))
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
        "l_um": COARSE[0], "vgs": COARSE[1], "vds": COARSE[2],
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
        early.at(l, vgs, vds)


@pytest.mark.parametrize("l", [0.13e-6, 1.0e-6])
@pytest.mark.parametrize("vgs", [0.1, 1.35])
@pytest.mark.parametrize("vds", [0.05, 1.35])
def test_grid_edges_give_the_stored_values(early, l, vgs, vds):
    figures = early.at(l, vgs, vds)
    assert figures["id"] == pytest.approx(math.exp(_log_id(l * 1e6, vgs, vds)), rel=1e-4)
    assert figures["gm_id"] == pytest.approx(_gm_id(vgs, EARLY), rel=1e-4)


def test_values_between_grid_points_follow_the_analytic_data(early):
    figures = early.at(0.32e-6, 0.612, 0.63)
    assert figures["id"] == pytest.approx(math.exp(_log_id(0.32, 0.612, 0.63)), rel=1e-4)
    assert figures["gm_id"] == pytest.approx(_gm_id(0.612, EARLY), rel=1e-4)
    assert figures["gm_gds"] == pytest.approx(_gm_id(0.612, EARLY) * math.exp(2.0), rel=1e-4)
    assert figures["vdsat"] == pytest.approx(0.1 + 0.5 * 0.612, rel=1e-4)
    assert figures["ft"] == pytest.approx(figures["gm"] / (2 * math.pi * 0.32e-9), rel=1e-4)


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
    figures = request.getfixturevalue(name).at_gmid(LENGTH_MID, gm_id, VDS_MID)
    assert figures["vgs"] == pytest.approx(_vgs_at(gm_id, peak), abs=1e-4)
    assert figures["gm_id"] == pytest.approx(gm_id, rel=1e-4)


def test_gm_id_on_the_rising_branch_only_fails(early, late):
    assert early.at_gmid(LENGTH_MID, 10.0, VDS_MID)["vgs"] == pytest.approx(_vgs_at(10.0, EARLY), abs=1e-4)
    with pytest.raises(tables.TableError, match="gm/ID = 10 lies outside"):
        late.at_gmid(LENGTH_MID, 10.0, VDS_MID)


@pytest.mark.parametrize("name, peak", [("early", EARLY), ("late", LATE)])
def test_gm_id_past_either_end_of_the_falling_branch_fails(request, name, peak):
    table = request.getfixturevalue(name)
    top = PEAK_GM_ID
    bottom = float(_gm_id(1.35, peak))

    for target in (top * 1.001, bottom * 0.999):
        with pytest.raises(tables.TableError, match="lies outside"):
            table.at_gmid(LENGTH_MID, target, VDS_MID)

    for target in (top * 0.999, bottom * 1.001):
        assert table.at_gmid(LENGTH_MID, target, VDS_MID)["vgs"] == pytest.approx(_vgs_at(target, peak), abs=1e-4)


def test_gm_id_equal_to_a_grid_value_gives_that_grid_vgs(early):
    vgs, ratio = early.gm_id_curve(LENGTH_MID, VDS_MID)
    for index in range(1, len(vgs)):
        figures = early.at_gmid(LENGTH_MID, float(ratio[index]), VDS_MID)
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
    return data["id"][:, :, :-1]


def _with_nan(data):
    values = data["gm"].copy()
    values[3, 20, 10] = np.nan
    return values


@pytest.mark.parametrize("name, change, message", [
    ("cdb",    lambda data: None,        "lacks cdb"),
    ("vgs",    lambda data: None,        "lacks vgs"),
    ("id",     _ragged,                  "id does not fill"),
    ("gm",     _with_nan,                "gm does not fill"),
    ("format", lambda data: np.array(2), "format 2, expected 1"),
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
    assert not (tmp_path / "built").exists()


# ------------------------------------------------------------------------------
# Built tables against ngspice
# ------------------------------------------------------------------------------

LENGTH_UM = 0.32
VGS_ON    = 0.612
VDS_ON    = 0.63
BETWEEN   = (LENGTH_UM, VGS_ON, VDS_ON)
ON_GRID   = (0.3, 0.6, 0.6)
WIDTH     = tables.W_REF_UM * 1e-6

DC_TOLERANCE  = 0.02
CAP_TOLERANCE = 0.05

PROBE = """* {device} at {corner}, {temp} C, operating point and capacitances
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
print gm gds id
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


def _simulated(folder, device, corner="tt", temp=27, bias=BETWEEN):
    length, vgs, vds = bias
    sign = tables.DEVICES[device]["sign"]
    deck = PROBE.format(
        device=device, corner=corner, temp=temp,
        models=ngspice.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
        gate=sign * vgs, drain=sign * vds,
        width=tables.W_REF_UM, length=length, fingers=tables.NG_REF,
        inner=tables.DEVICES[device]["inner"],
    )
    return ngspice.run(deck, Path(folder) / f"{device}_{corner}_{temp}_{length:g}",
                       expect=["gm", "gds", "id", "cgg", "cdg", "cgd", "cdb"])


def _errors(table, simulated, names, bias=BETWEEN):
    length, vgs, vds = bias
    figures = table.at(length * 1e-6, vgs, vds)
    errors = {name: figures[name] * WIDTH / simulated[name] - 1 for name in names}
    print(f"{table.device} {table.corner} {table.temp:g} C at L {length:g} um, VGS {vgs:g} V, VDS {vds:g} V: "
          + ", ".join(f"{name} {100 * error:+.3f}%" for name, error in errors.items()))
    return errors


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_table_matches_the_operating_point(tmp_path, built, device):
    errors = _errors(built(device), _simulated(tmp_path, device), ("gm", "gds", "id"))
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


def test_corner_reaches_the_tables(tmp_path, built):
    fast = built(DEVICE, "ff").at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON)
    typical = built(DEVICE, "tt").at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON)
    assert fast["id"] > 1.2 * typical["id"]

    errors = _errors(built(DEVICE, "ff"), _simulated(tmp_path, DEVICE, "ff"), ("gm", "gds", "id"))
    assert all(abs(error) < DC_TOLERANCE for error in errors.values()), errors


def test_temperature_reaches_the_tables(tmp_path, built):
    hot = built(DEVICE, "tt", 85).at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON)
    room = built(DEVICE, "tt", 27).at(LENGTH_UM * 1e-6, VGS_ON, VDS_ON)
    assert hot["gm"] < 0.95 * room["gm"]

    errors = _errors(built(DEVICE, "tt", 85), _simulated(tmp_path, DEVICE, "tt", 85), ("gm", "gds", "id"))
    assert all(abs(error) < DC_TOLERANCE for error in errors.values()), errors


# ------------------------------------------------------------------------------
# Sweep decks and builds
# ------------------------------------------------------------------------------

def test_sweep_deck_opens_its_control_block_on_one_thread():
    lines = tables.deck(DEVICE, "tt", 27).splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert ngspice.ONE_THREAD.search("\n".join(lines))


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
    # Two temperatures on two jobs make two sweeps run at once
    single = tables.build(tmp_path / "single", (DEVICE,), ("tt",), (27,), jobs=1)
    double = tables.build(tmp_path / "double", (DEVICE,), ("tt",), (27, 85), jobs=2)
    assert [path.name for path in single] == [tables.file_name(DEVICE, "tt", 27)]
    deck = tmp_path / "double" / "runs" / "sg13_lv_nmos_tt_27C" / "run.sp"
    assert deck.read_text() == tables.deck(DEVICE, "tt", 27)

    first, second = _stored(single[0]), _stored(double[0])
    assert sorted(first) == sorted(second)
    for name in first:
        assert np.array_equal(first[name], second[name]), name
