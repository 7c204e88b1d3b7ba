# ngspice runs
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

# Lines of ngspice's output that void a run.
FAILURE = re.compile(r"^\s*(error|fatal|could not|.*not found|.*no such file|.*singular matrix|"
                     r".*timestep too small|.*simulation\(s\) aborted)", re.I)


class SpiceError(RuntimeError):
    pass


def kit_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def model_lines(corner):
    """The kit's MOS models of a corner's process (sections mos_tt, mos_ss)."""
    models = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not models.is_file():
        raise SpiceError(f"no model file {models}")
    return [f".lib {models} mos_{corner['process']}", f".temp {corner['temp']}"]


def run(folder, deck, outputs):
    """Run one deck in its own folder; return the output text. Each expected file must exist."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit_root() / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"no kit .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    # The kit's .spiceinit names its OSDI files through $PDK_ROOT and $PDK.
    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "run.out").write_text(text)
    bad = [line for line in text.splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {detail.strip()}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SpiceError(f"ngspice wrote no {name} in {folder}")
    return text


def read_columns(path, count):
    """wrdata output: a (scale, value) pair of columns for each of count vectors."""
    path = pathlib.Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise SpiceError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]
