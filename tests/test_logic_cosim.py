import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = Path("benches/logic_cosim.sp")
GLUE = Path("spice/odisyn_logic_cosim.spice")
CODES = [0, 1, 15, 16, 127, 128, 255, 170, 117, 150, 60, 255, 200, 45, 117]
DEM_CODES = [150, 60, 255, 200, 45]
UNARY = 15


def decode(code):
    lines = code & 0xF
    for k in range(1, 16):
        if code >> 4 >= k:
            lines |= 1 << (4 + k - 1)
    return lines


def rotated(code, pointer):
    """Lines of a code whose unary count starts at unary cell pointer, mod 15."""
    lines = code & 0xF
    for step in range(code >> 4):
        lines |= 1 << (4 + (pointer + step) % UNARY)
    return lines


def reference(rows):
    """Expected lines and pointer of each cycle: the pointer advances by the unary count of the
    code before, mod 15, while DEM is 1, and reset or DEM at 0 clears it."""
    pointer, count, expected = 0, 0, []
    for row in rows:
        if row["rst_n"] == 0:
            pointer, count = 0, 0
            expected.append((0, pointer))
            continue
        pointer = (pointer + count) % UNARY if row["dem"] else 0
        count = row["code"] >> 4
        expected.append((rotated(row["code"], pointer), pointer))
    return expected


def with_root(source, target, root):
    text = re.sub(r"\$ROOT\b", lambda match: str(root), source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    for tool in ("make", "ngspice", "verilator"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    build = subprocess.run(["make", "-f", "logic.mk"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]

    # ngspice reads $ROOT literally, so the deck and glue are given a root of
    # their own that holds substituted copies and a link to the built library
    base = tmp_path_factory.mktemp("logic_cosim")
    mirror = base / "root"
    for name in (DECK, GLUE):
        with_root(ROOT / name, mirror / name, mirror)
    (mirror / "build").symlink_to(ROOT / "build", target_is_directory=True)

    run = base / "run"
    run.mkdir()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", str(mirror / DECK)],
        cwd=run, env=environment, capture_output=True, text=True, timeout=900,
    )
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    failures = re.findall(r"(?im)^.*(?:\berror\b|cannot open|failed to load).*$", log)
    assert not failures, "\n".join(failures[:20])

    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def cycles(figures):
    count = len([name for name in figures if name.startswith("code_cycle")])
    assert count > 0, "no cycle was printed"
    rows = []
    for cycle in range(count):
        rows.append({key: int(figures[f"{key}_cycle{cycle}"])
                     for key in ("code", "rst_n", "dem", "lines", "off_rail")})
    return rows


def test_rotation_reference():
    assert rotated(117, 0) == decode(117)
    assert rotated(150, 7) == 0b1111111100000010110
    assert [pointer for _, pointer in reference(
        [{"rst_n": 1, "dem": 1, "code": code} for code in [117, 150, 60, 255, 200, 45]])] \
        == [0, 7, 1, 4, 4, 1]


def test_lines_follow_registered_code(figures):
    released = [row for row in cycles(figures) if row["rst_n"] == 1]
    assert [row["code"] for row in released] == CODES
    for row in released:
        if row["dem"] == 0:
            assert row["off_rail"] == 0, row
            assert row["lines"] == decode(row["code"]), (
                f"code {row['code']}: lines {row['lines']:019b}, "
                f"expected {decode(row['code']):019b}")


def test_dem_rotates_lines(figures):
    rows = cycles(figures)
    released = [row for row in rows if row["rst_n"] == 1]
    assert [row["code"] for row in released if row["dem"] == 1] == DEM_CODES
    for row, (lines, pointer) in zip(rows, reference(rows)):
        assert row["off_rail"] == 0, row
        assert row["lines"] == lines, (
            f"code {row['code']}, DEM {row['dem']}, pointer {pointer}: lines {row['lines']:019b}, "
            f"expected {lines:019b}")

    # DEM moves the lines only at the edge after it rises, and the rotation moves them off the
    # plain thermometer, so a DEM bit in the wrong place of the input vector fails above
    first = next(index for index, row in enumerate(rows) if row["dem"] == 1)
    assert rows[first - 1]["rst_n"] == 1 and rows[first - 1]["lines"] == decode(rows[first - 1]["code"])
    turned = [row for row in rows if row["dem"] == 1 and row["lines"] != decode(row["code"])]
    assert len(turned) >= 4
    assert rows[-1]["dem"] == 0 and rows[-1]["lines"] == decode(rows[-1]["code"])


def test_reset_clears_every_line(figures):
    held = [row for row in cycles(figures) if row["rst_n"] == 0]
    assert len(held) >= 4
    for row in held:
        assert row["code"] != 0, "reset must be shown against a nonzero code"
        assert row["off_rail"] == 0, row
        assert row["lines"] == 0, row


def test_clk_to_d_clears_latch_window(figures):
    rows = cycles(figures)
    moves = sum(bin(rows[index]["lines"] ^ rows[index - 1]["lines"]).count("1")
                for index in range(1, len(rows)) if rows[index]["rst_n"] == 1)
    assert moves > 0
    assert figures["timed_moves"] == moves
    assert figures["clk_to_bridge_ps"] >= 200
    assert figures["clk_to_d_ps"] >= 200
