"""Deck extraction on the kit's cells"""
import os
import re
import subprocess
import sys
from collections import Counter

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "decks"))
import kit_report  # noqa: E402

DECK = os.path.join(ROOT, "decks", "wovix.lvs")
REPORT = os.path.join(ROOT, "reports", "deck-extraction-vs-kit.md")
PENDING = os.path.join(ROOT, "signoff", "pending")
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
KIT_GDS = os.path.join(KIT, "gds", "sg13g2_stdcell.gds")
KIT_CDL = os.path.join(KIT, "cdl", "sg13g2_stdcell.cdl")
LISTED = "own:deck:extraction_vs_kit_cdl:"

# sg13g2_mux4_1 by hand, from its Activ and GatPoly coordinates in the kit's GDS (nm):
# each gate as (kind, poly finger x1, x2, Activ y1, y2 under the finger). W is the Activ
# height under the finger, L the finger's width.
MUX4_GATES = [
    # NMOS Activ (355,590;5825,1230): nine fingers
    ("n", 695, 825, 590, 1230), ("n", 1410, 1540, 590, 1230), ("n", 1780, 1910, 590, 1230),
    ("n", 2370, 2500, 590, 1230), ("n", 3220, 3350, 590, 1230), ("n", 3920, 4050, 590, 1230),
    ("n", 4300, 4430, 590, 1230), ("n", 4985, 5115, 590, 1230), ("n", 5355, 5485, 590, 1230),
    # NMOS Activ from (6095,390): x 6510 to 7735 spans y 800 to 1440
    ("n", 6755, 6885, 800, 1440), ("n", 7265, 7395, 800, 1440),
    # NMOS Activ from (8465,740): x 8465 to 9125 spans 740 to 1380, x 9125 to 9865 spans 640 to 1380
    ("n", 8825, 8955, 740, 1380), ("n", 9395, 9525, 640, 1380),
    # PMOS Activ from (1080,1925): x 455 to 1080 spans 2060 to 3060, x 1275 to 3500 and
    # 3800 to 4125 span 1925 to 2925, x 4300 to 6285 spans 2155 to 3155
    ("p", 795, 925, 2060, 3060), ("p", 1345, 1475, 1925, 2925), ("p", 2305, 2435, 1925, 2925),
    ("p", 2815, 2945, 1925, 2925), ("p", 3265, 3395, 1925, 2925), ("p", 3895, 4025, 1925, 2925),
    ("p", 4400, 4530, 2155, 3155), ("p", 5415, 5545, 2155, 3155), ("p", 5815, 5945, 2155, 3155),
    # PMOS Activ (6495,2180;7880,3180)
    ("p", 6835, 6965, 2180, 3180), ("p", 7410, 7540, 2180, 3180),
    # PMOS Activ from (9160,2060): x 8290 to 9090 spans 2155 to 3155, x 9160 to 9885 spans 2060 to 3180
    ("p", 8630, 8760, 2155, 3155), ("p", 9415, 9545, 2060, 3180),
]


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    """The deck on every kit cell in one process, compared with the kit's CDL."""
    folder = tmp_path_factory.mktemp("deck_kit")
    summary, netlist = folder / "summary.txt", folder / "netlist.cir"
    proc = subprocess.run(["klayout", "-b", "-r", DECK, "-rd", f"input={KIT_GDS}", "-rd", "topcell=all",
                           "-rd", f"schematic={KIT_CDL}", "-rd", f"report={folder / 'report.lyrdb'}",
                           "-rd", f"summary={summary}", "-rd", f"netlist={netlist}"],
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode in (0, 1), proc.stderr + (summary.read_text() if summary.exists() else "")
    return {"status": proc.returncode, "summary": summary, "netlist": netlist,
            "rows": kit_report.read(summary, proc.returncode)}


def kit_cells():
    return sorted(re.findall(r"^\.SUBCKT (\S+)", open(KIT_CDL).read(), re.M))


def listed_misses():
    return {line.split()[0][len(LISTED):] for line in open(PENDING) if line.startswith(LISTED)}


def test_every_kit_cell_is_compared(kit_run):
    cells = kit_cells()
    assert len(cells) == 84
    assert sorted(kit_run["rows"]) == cells


def test_every_kit_cell_matches_its_cdl(kit_run):
    mismatched = {cell for cell, row in kit_run["rows"].items() if row[2] != "match"}
    listed = listed_misses()
    # Count listed misses; fail on an unlisted one and on a listed cell that now matches
    print(f"kit cells: {len(kit_run['rows']) - len(mismatched)} match, listed misses {sorted(mismatched & listed)}")
    assert mismatched <= listed, f"not listed in signoff/pending: {sorted(mismatched - listed)}"
    assert listed <= mismatched, f"listed but matching, remove the row: {sorted(listed - mismatched)}"


def test_report_counts_against_the_cdl(kit_run):
    # Count devices and the nets they reach in each CDL subcircuit
    text = open(KIT_CDL).read()
    for cell, body in re.findall(r"^\.SUBCKT (\S+)[^\n]*\n(.*?)^\.ENDS", text, re.M | re.S):
        lines = [line.split() for line in body.splitlines() if line[:1] in ("M", "D")]
        nets = {net for words in lines for net in words[1:5 if words[0][0] == "M" else 3]}
        devices, net_count = kit_run["rows"][cell][:2]
        assert (devices, net_count) == (len(lines), len(nets)), cell


def test_committed_report_is_current(kit_run):
    assert kit_report.render(kit_run["rows"]) == open(REPORT).read(), "run make deck-kit"


def test_mux4_devices_by_hand(kit_run):
    kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
    text = kit_run["netlist"].read_text().replace("\n+", " ")
    body = re.search(r"^\.SUBCKT sg13g2_mux4_1\b.*?$(.*?)^\.ENDS", text, re.M | re.S).group(1)
    extracted = Counter()
    for line in body.splitlines():
        if line.startswith("M"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            extracted[(kind[words[5]], round(float(params["W"].rstrip("U")), 3),
                       round(float(params["L"].rstrip("U")), 3))] += 1
    by_hand = Counter((k, (y2 - y1) / 1000, (x2 - x1) / 1000) for k, x1, x2, y1, y2 in MUX4_GATES)
    assert sum(by_hand.values()) == 26
    assert extracted == by_hand
    # The kit's CDL gives the same: 12 NMOS 0.64, 1 NMOS 0.74, 12 PMOS 1.00, 1 PMOS 1.12
    assert by_hand == Counter({("n", 0.64, 0.13): 12, ("n", 0.74, 0.13): 1,
                               ("p", 1.0, 0.13): 12, ("p", 1.12, 0.13): 1})


SUMMARY = """\
input kit.gds
compare cell_a match devices 2 nets 4
cell cell_a status 0 WO.EXT 0
compare cell_b mismatch devices 3 nets 5: layout device $1 has no schematic device
cell cell_b status 1 WO.EXT 2
count WO.EXT 2
count compare 1
status 1
"""


def test_report_rows(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text(SUMMARY)
    rows = kit_report.read(path)
    assert rows == {"cell_a": (2, 4, "match", "", 0),
                    "cell_b": (3, 5, "mismatch", "layout device $1 has no schematic device", 2)}
    text = kit_report.render(rows)
    assert "| match | 1 |\n| mismatch | 1 |" in text
    assert "| cell_b | 3 | 5 | mismatch | 2 | layout device $1 has no schematic device |" in text


@pytest.mark.parametrize("change, says", [
    (("status 1\n", "status 2\n"), "did not finish with status 0 or 1"),
    (("status 1\n", ""), "did not finish with status 0 or 1"),
    (("devices 2 nets 4", "devices two nets 4"), "cannot read the line"),
    ((": layout device $1 has no schematic device", ""), "gives a cause only with a mismatch"),
    (("compare cell_a match devices 2 nets 4\n", ""), "no compare line for cell_a"),
    (("cell cell_a status 0 WO.EXT 0", "cell cell_a status 0"), "cannot read the line"),
    (("count WO.EXT 2\n", "compare cell_c match devices 1 nets 2\ncount WO.EXT 2\n"),
     "a compare line for cell_c, which has no cell line"),
    (("cell cell_a status 0 WO.EXT 0\n", "compare cell_a match devices 2 nets 4\ncell cell_a status 0 WO.EXT 0\n"),
     "a second compare line for cell_a"),
    (("count WO.EXT 2\n", "cell cell_a status 0 WO.EXT 0\ncount WO.EXT 2\n"), "a second cell line for cell_a"),
])
def test_report_refuses_a_garbled_summary(tmp_path, change, says):
    path = tmp_path / "summary.txt"
    path.write_text(SUMMARY.replace(*change))
    with pytest.raises(kit_report.ReportError, match=re.escape(says)):
        kit_report.read(path)


@pytest.mark.parametrize("status", [0, 2])
def test_report_refuses_a_status_the_summary_does_not_give(tmp_path, status):
    path = tmp_path / "summary.txt"
    path.write_text(SUMMARY)
    assert kit_report.read(path, 1)
    with pytest.raises(kit_report.ReportError, match=f"the summary says status 1 but the deck exited {status}"):
        kit_report.read(path, status)


def test_report_refuses_a_missing_summary(tmp_path):
    with pytest.raises(kit_report.ReportError, match="cannot read"):
        kit_report.read(tmp_path / "nokit.txt")
