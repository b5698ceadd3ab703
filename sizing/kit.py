"""ngspice runs on the IHP SG13G2 models for the sizing scripts."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "tt_1v20_27c": {"process": "tt", "vdd": 1.20, "temp": 27},
    "ss_1v14_0c": {"process": "ss", "vdd": 1.14, "temp": 0},
    "ff_1v26_85c": {"process": "ff", "vdd": 1.26, "temp": 85},
}


def mismatch_params():
    """The kit's own mismatch constants, read from its model file."""
    text = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    found = dict(re.findall(r"\.param\s+(\S+)\s*=\s*(\S+)", text))
    names = ("delvto", "factuo", "dw", "dl")
    try:
        return {name: float(found[f"sg13g2_lv_pmos_{name}_mm"]) for name in names}
    except KeyError as missing:
        raise RuntimeError(f"kit mismatch parameter {missing} not found in {MODELS}") from None


def header(corner):
    setting = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{setting['process']}",
        f".temp {setting['temp']}",
        ".option reltol=1e-5",
    ])


def run(deck, outputs):
    """Run a deck in a scratch folder; return the text of each named output file."""
    if not OSDI.is_dir():
        raise RuntimeError(f"no OSDI models at {OSDI}")
    with tempfile.TemporaryDirectory(prefix="odisyn-sizing-") as folder:
        folder = Path(folder)
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        (folder / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
            raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
        texts = {}
        for name in outputs:
            path = folder / name
            if not path.is_file():
                raise RuntimeError(f"ngspice wrote no {name}:\n{log[-3000:]}")
            texts[name] = path.read_text()
        return texts


def read_wrdata(text, columns):
    """Rows of a wrdata file whose vectors share one scale; keep the scale once."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        if len(values) != 2 * columns:
            raise RuntimeError(f"wrdata row has {len(values)} fields, expected {2 * columns}")
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise RuntimeError("wrdata file is empty")
    return rows
