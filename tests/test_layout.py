"""Matching of the drawn first integrator, read from the GDS that layout/qct_int1.py writes
(make layout) and its side file naming each unit's device."""
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/qct_int1.gds"
UNITS = ROOT / "build/layout/qct_int1.json"
GRID = 0.005

sys.path.insert(0, str(ROOT / "layout"))
import qct_int1  # noqa: E402

# matched groups: the members whose centroids must coincide
PAIRS = {"input_pair": ("xota.XM1a", "xota.XM1b"), "loads": ("xota.XMLa", "xota.XMLb"),
         "sinks": ("xota.XM3a", "xota.XM3b")}
# resistor chains interleaved in one row: Rin1 with Rd1, and the resonator's Rg (its p and n chains)
RESISTORS = {"rin_rd": (r"XRIp\d+", r"XRDp\d+", r"XRIn\d+", r"XRDn\d+"), "rg": (r"XRGp\d+", r"XRGn\d+")}
BANK = "c1_bank"


def read_units(gds, side_file):
    """Units of the side file, each checked against a rectangle of the GDS; {array: [unit]}."""
    tops = gdstk.read_gds(str(gds)).top_level()
    assert [c.name for c in tops] == ["qct_int1"], "the GDS must hold the one top cell qct_int1"
    shapes = defaultdict(set)
    for polygon in tops[0].get_polygons():
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) == 4:
            shapes[(polygon.layer, polygon.datatype)].add(tuple(round(v / GRID) for v in (x0, y0, x1, y1)))
    arrays = defaultdict(list)
    for unit in json.loads(Path(side_file).read_text())["units"]:
        key = tuple(round(v / GRID) for v in unit["box"])
        assert key in shapes[tuple(unit["layer"])], f"{unit['device']} of {unit['array']} has no shape in the GDS"
        arrays[unit["array"]].append(unit)
    return arrays


def sources():
    """The script and the ip/ files that hold qct_int1 and the cells under it."""
    defined = {}
    for path in (ROOT / "ip").glob("*.sp"):
        for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I):
            defined[name] = path
    library = qct_int1.subcircuits(sorted(defined.values()))
    wanted, used = ["qct_int1"], set()
    while wanted:
        name = wanted.pop()
        used.add(name)
        wanted += [w[-1] for w in library[name]["elements"] if w[-1] in library and w[-1] not in used]
    return [ROOT / "layout/qct_int1.py"] + sorted({defined[n] for n in used})


@pytest.fixture(scope="module")
def drawn():
    if not GDS.exists() or not UNITS.exists():
        pytest.fail(f"{GDS.relative_to(ROOT)} or its side file is missing: run make layout")
    newest = max(sources(), key=lambda f: f.stat().st_mtime)
    if min(GDS.stat().st_mtime, UNITS.stat().st_mtime) < newest.stat().st_mtime:
        pytest.fail(f"the layout is older than {newest.relative_to(ROOT)}: run make layout")
    return read_units(GDS, UNITS)


@pytest.fixture(scope="module")
def devices():
    library = qct_int1.subcircuits(sorted((ROOT / "ip").glob("*.sp")))
    return qct_int1.flatten(library, "qct_int1")


def centre(units):
    xs = [(u["box"][0] + u["box"][2]) / 2 for u in units]
    ys = [(u["box"][1] + u["box"][3]) / 2 for u in units]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def coincide(first, second):
    """Equal to within one grid step: segment lengths off the grid can be centred only to half a step."""
    return abs(first[0] - second[0]) < GRID * 0.99 and abs(first[1] - second[1]) < GRID * 0.99


def rows_of(units):
    rows = defaultdict(list)
    for unit in units:
        rows[unit["row"]].append(unit)
    return [sorted(r, key=lambda u: u["box"][0]) for _, r in sorted(rows.items())]


def check_interleaved(name, units, patterns):
    """Chains interleaved along each row: no chain holds more than two neighbouring slots, so that
    a row split into one block per chain (whose centroids can still coincide) is refused."""
    for row in rows_of(units):
        chains = [next((p for p in patterns if re.fullmatch(p, u["device"])), u["device"]) for u in row]
        run = 1
        for before, after in zip(chains, chains[1:]):
            run = run + 1 if after == before and after != "dummy" else 1
            assert run <= 2, f"{name}: {after} holds more than two neighbouring slots at y {row[0]['box'][1]}"


def check_rows(name, units):
    """Every unit alike (Rin1 and Rd1 segments differ in length by their resistance, within 1 %),
    at one pitch, with a dummy at each end of its row."""
    widths = {round((u["box"][2] - u["box"][0]) / GRID) for u in units}
    heights = [u["box"][3] - u["box"][1] for u in units]
    assert len(widths) == 1, f"{name}: units of {len(widths)} widths"
    assert max(heights) <= 1.01 * min(heights), f"{name}: units of unlike lengths"
    for row in rows_of(units):
        steps = {round((b["box"][0] - a["box"][0]) / GRID) for a, b in zip(row, row[1:])}
        assert len(steps) == 1, f"{name}: a row at y {row[0]['box'][1]} has uneven pitch (a gap or a missing unit)"
        assert row[0]["device"] == "dummy" and row[-1]["device"] == "dummy", \
            f"{name}: a row at y {row[0]['box'][1]} does not end in dummies"


@pytest.mark.parametrize("array", sorted(PAIRS))
def test_pair_is_common_centroid(drawn, devices, array):
    units = drawn[array]
    assert units, f"no {array} in the side file"
    first, second = PAIRS[array]
    a = [u for u in units if u["device"] == first]
    b = [u for u in units if u["device"] == second]
    for name, part in ((first, a), (second, b)):
        width = sum(u["box"][3] - u["box"][1] for u in part)
        assert abs(width - devices[name]["w"]) < 1e-6, f"{name}: drawn units add up to {width:g} um, not {devices[name]['w']:g}"
    assert coincide(centre(a), centre(b)), f"{array}: centroids {centre(a)} and {centre(b)} differ"
    check_rows(array, units)


@pytest.mark.parametrize("array", sorted(RESISTORS))
def test_resistor_segments_interleave(drawn, devices, array):
    units = drawn[array]
    assert units, f"no {array} in the side file"
    groups = []
    for pattern in RESISTORS[array]:
        names = {n for n in devices if re.fullmatch(pattern, n)}
        part = [u for u in units if u["device"] in names]
        assert names and {u["device"] for u in part} == names, f"{array}: {pattern} segments missing"
        groups.append(centre(part))
    for pattern, point in zip(RESISTORS[array][1:], groups[1:]):
        assert coincide(groups[0], point), f"{array}: {pattern} centroid {point} is not at {groups[0]}"
    check_rows(array, units)
    check_interleaved(array, units, RESISTORS[array])
    dummies = [u for u in units if u["device"] == "dummy"]
    assert len(dummies) == 2 * len(rows_of(units)), f"{array}: {len(dummies)} dummies, not one at each end of each row"


def test_bank_codes_are_centred(drawn, devices):
    units = drawn[BANK]
    assert units, "no capacitor bank in the side file"
    middle = centre(units)
    members = defaultdict(list)
    for unit in units:
        match = re.fullmatch(r"XC([FT]\d*)([pn])\d+", unit["device"])
        if match:
            members[match.groups()].append(unit)
    names = {n for n in devices if re.fullmatch(r"XC([FT]\d*)([pn])\d+", n)}
    assert {u["device"] for part in members.values() for u in part} == names, "bank units missing"
    for (code, side), part in sorted(members.items()):
        if len(part) % 2 == 0:
            assert coincide(centre(part), middle), f"C{code}{side} units: centroid {centre(part)} is not the bank's centre {middle}"
        else:
            # one odd unit a side is centred as the pair of both sides
            both = part + members[(code, "n" if side == "p" else "p")]
            assert coincide(centre(both), middle), f"C{code} units: centroid {centre(both)} is not the bank's centre {middle}"


def test_bank_has_a_ring_of_dummies(drawn):
    units = drawn[BANK]
    rows = {u["row"] for u in units}
    cols = {u["col"] for u in units}
    assert len(units) == len(rows) * len(cols), "the bank is not a full grid"
    for unit in units:
        if unit["row"] in (min(rows), max(rows)) or unit["col"] in (min(cols), max(cols)):
            assert unit["device"] == "dummy", f"{unit['device']} sits on the bank's edge"
    check_rows(BANK, units)
    columns = defaultdict(list)
    for unit in units:
        columns[unit["col"]].append(unit["box"][1])
    steps = {round((b - a) / GRID) for ys in columns.values() for a, b in zip(sorted(ys), sorted(ys)[1:])}
    assert len(steps) == 1, "the bank's rows have uneven pitch"


# the checks on made-up rows

def made_up(pattern, y=0.0, pitch=3.0):
    names = {"A": "a", "B": "b", "D": "dummy"}
    return [{"device": names[s], "row": y, "box": [k * pitch, y, k * pitch + 2.0, y + 10.0]} for k, s in enumerate(pattern)]


def test_known_rows():
    abba = made_up("DABBAD") + made_up("DBAABD", 12.0)
    split = made_up("DAABBD") + made_up("DAABBD", 12.0)
    for units, matched in ((abba, True), (split, False)):
        a = [u for u in units if u["device"] == "a"]
        b = [u for u in units if u["device"] == "b"]
        assert coincide(centre(a), centre(b)) == matched
    # a slip of one grid step in the other direction is caught too
    assert not coincide((0.0, 0.0), (GRID, 0.0)) and not coincide((0.0, GRID), (0.0, 0.0))
    check_rows("made up", abba)
    check_interleaved("made up", abba, ("a", "b"))
    with pytest.raises(AssertionError, match="more than two neighbouring slots"):
        check_interleaved("made up", made_up("DAAABBBD"), ("a", "b"))
    with pytest.raises(AssertionError, match="does not end in dummies"):
        check_rows("made up", made_up("DABBA"))
    gap = made_up("DABD")
    gap[3]["box"] = [12.0, 0.0, 14.0, 10.0]
    with pytest.raises(AssertionError, match="uneven pitch"):
        check_rows("made up", gap)


def test_side_file_that_disagrees_with_the_gds_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("qct_int1")
    cell.add(gdstk.rectangle((0, 0), (2, 10), layer=1, datatype=0))
    library.write_gds(tmp_path / "t.gds")
    unit = {"device": "a", "array": "x", "row": 0, "layer": [1, 0], "box": [0.0, 0.0, 2.0, 10.0]}
    (tmp_path / "t.json").write_text(json.dumps({"units": [unit]}))
    assert read_units(tmp_path / "t.gds", tmp_path / "t.json")["x"] == [unit]
    (tmp_path / "t.json").write_text(json.dumps({"units": [dict(unit, box=[0.0, 0.0, 2.0, 10.5])]}))
    with pytest.raises(AssertionError, match="has no shape"):
        read_units(tmp_path / "t.gds", tmp_path / "t.json")
    (tmp_path / "t.json").write_text("{")
    with pytest.raises(json.JSONDecodeError):
        read_units(tmp_path / "t.gds", tmp_path / "t.json")
