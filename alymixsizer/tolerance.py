# ==============================================================================
# tolerance.py    Replay under perturbed tables and ngspice values
# ==============================================================================

import random
from pathlib import Path

import numpy as np

from . import judgement, record as trials_file, sizing, tables

FOLDER  = Path("build/tolerance")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def perturbed_tables(source, folder, scale, seed, corners=tables.CORNERS, temp=27):
    """Copies of the tables with every stored quantity scaled by 1 plus or minus scale, the sign drawn by seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    draw = np.random.default_rng(seed)
    for device in DEVICES:
        for corner in corners:
            name = tables.file_name(device, corner, temp)
            table = tables.Table(Path(source) / name)
            with np.load(table.path, allow_pickle=False) as stored:
                arrays = {key: stored[key] for key in stored.files}
            data = {}
            for quantity in tables.QUANTITIES:
                values = np.asarray(arrays[quantity], dtype=float)
                data[quantity] = values * (1 + scale * draw.choice((-1.0, 1.0), size=values.shape))
            tables.save(folder / name, data, device, corner, temp, table.kit, tuple(table.fingers))
    return folder


class Jitter:
    """Scales every ngspice value by 1 plus or minus scale, the signs drawn in call order from seed."""

    def __init__(self, scale, seed):
        self.scale = scale
        self.draw = random.Random(seed)

    def __call__(self, values):
        return {name: value * (1 + self.scale * self.draw.choice((-1.0, 1.0))) for name, value in values.items()}


def measure(spec_path, record_path, scale, print_scale, seed=1, folder=FOLDER, jobs=None,
            table_folder=tables.FOLDER, progress=None):
    """The largest deviation of every recomputed figure from the record, with the tables perturbed at scale
    and the values that ngspice prints at print_scale; the audit keeps going past any tolerance."""
    for name, value in (("scale", scale), ("print scale", print_scale)):
        if not value > 0:
            raise trials_file.RecordError(f"a perturbation {name} is a positive number, found {value!r}")
    folder = Path(folder)
    shaken = perturbed_tables(table_folder, folder / "tables", scale, seed)
    audit = trials_file.Audit(strict=False, exact=judgement.EXACT)
    sizing.run(spec_path, folder / "runs", jobs=jobs, table_folder=shaken, replay=record_path, audit=audit,
               progress=progress, jitter=Jitter(print_scale, seed))
    return audit
