"""layout/rules.py on small layouts drawn here: each rule kept and broken by a few tens of nanometres."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 5: (67, 0), "TM2": (134, 0)}


def gds(tmp_path, shapes):
    """Write one top cell holding (layer, x1, y1, x2, y2) boxes in um, plus a substrate tie and a
    Metal1 scrap far from everything, so that both rules have layers to measure."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    shapes = list(shapes) + [(ACTIV, -200, -200, -199, -199), (PSD, -200.5, -200.5, -198.5, -198.5),
                             (METAL[1], -200, 200, -199, 201)]
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def counts(out):
    """{rule: violations} from the report lines."""
    found = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) > 1 and words[1].isdigit():
            found[words[0]] = int(words[1])
    return found


def tie_at(reach):
    """A 1 um N+ square at the origin and a tie whose near edge is `reach` um from the square's far edge."""
    return [(ACTIV, 0, 0, 1, 1), (ACTIV, reach, 0, reach + 1, 1), (PSD, reach - 0.3, -0.3, reach + 1.3, 1.3)]


@pytest.mark.parametrize("reach, code", [(19.0, 0), (19.99, 0), (20.02, 1), (21.0, 1)])
def test_lu_b_tie_distance(tmp_path, reach, code):
    rc, out = run(gds(tmp_path, tie_at(reach)))
    assert rc == code, out
    assert counts(out)["LU.b"] == code


def test_lu_b_diagonal_is_euclidean(tmp_path):
    # 14.5 um across and up is 20.5 um away, though 14.5 um in x and in y
    rc, out = run(gds(tmp_path, [(ACTIV, 0, 0, 1, 1), (ACTIV, 15.5, 15.5, 16.5, 16.5),
                                 (PSD, 15.2, 15.2, 16.8, 16.8)]))
    assert rc == 1 and counts(out)["LU.b"] == 1, out


def test_lu_b_every_part_of_a_long_strip(tmp_path):
    # a 30 um N+ strip starting 5 um from a tie: its far 15 um is out of reach (the kit's deck, which
    # flags only N+ shapes that no part of the reach touches, passes it)
    rc, out = run(gds(tmp_path, [(ACTIV, 0, 0, 30, 1), (ACTIV, -6, 0, -5, 1), (PSD, -6.3, -0.3, -4.7, 1.3)]))
    assert rc == 1 and counts(out)["LU.b"] == 1, out


def test_lu_b_nwell_needs_no_tie(tmp_path):
    # N+ in NWell is an NWell tap, and P+ in NWell is no substrate tie
    rc, out = run(gds(tmp_path, [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2),
                                 (ACTIV, 100, 0, 101, 1), (PSD, 99.7, -0.3, 101.3, 1.3), (NWELL, 99, -1, 102, 2)]))
    assert rc == 0, out


def lines(metal, wide, run_length, space, narrow=0.16):
    """A `wide` um line and a `narrow` one beside it, `space` apart over `run_length` um."""
    return [(METAL[metal], 0, 0, wide, 60), (METAL[metal], wide + space, 0, wide + space + narrow, run_length)]


@pytest.mark.parametrize("rule, metal, wide, run_length, space, narrow, broken", [
    ("M1.e", 1, 0.5, 5, 0.21, 0.16, True),
    ("M1.e", 1, 0.5, 5, 0.23, 0.16, False),
    ("M1.e", 1, 0.3, 5, 0.21, 0.16, False),    # not wider than 0.3 um
    ("M1.e", 1, 0.5, 1.0, 0.21, 0.16, False),  # run not above 1 um
    ("M1.e", 1, 0.5, 1.1, 0.21, 0.16, True),
    ("M2.e", 2, 0.4, 5, 0.23, 0.2, True),
    ("M2.e", 2, 0.4, 5, 0.25, 0.2, False),
    ("M3.f", 3, 11, 11, 0.59, 0.2, True),
    ("M3.f", 3, 11, 11, 0.61, 0.2, False),
    ("M5.f", 5, 11, 9.9, 0.59, 0.2, False),    # run not above 10 um
    ("M1.f", 1, 11, 11, 0.59, 0.16, True),
    ("TM2.bR", "TM2", 6, 55, 4.9, 2, True),
    ("TM2.bR", "TM2", 6, 55, 5.1, 2, False),
])
def test_wide_line_space(tmp_path, rule, metal, wide, run_length, space, narrow, broken):
    rc, out = run(gds(tmp_path, lines(metal, wide, run_length, space, narrow)))
    assert rc == int(broken), out
    assert counts(out)[rule] == int(broken), out


def test_missing_file_fails(tmp_path):
    rc, out = run(tmp_path / "none.gds")
    assert rc == 2 and "RULES ERROR" in out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 50)
    rc, out = run(path)
    assert rc == 2 and "RULES ERROR" in out


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert run(path)[0] == 2


def test_layout_without_the_layers_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(235, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    rc, out = run(path)
    assert rc == 2 and "cannot run" in out
