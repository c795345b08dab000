"""Cases of tests/cases: sizes and benches that the hand equations and ngspice both take."""
import json
import math
import tempfile
from pathlib import Path

from baflin import design

CASES = design.ROOT / "tests" / "cases"
QUANTITIES = {
    "input": {"gm_ml1": "relative", "gm_ml2": "relative", "re_zin": "relative", "s11_db": "db", "gain_db": "db"},
    "back_end": {"gm_on": "relative", "re_zout": "relative", "gain_db": "db"},
}


class CaseError(ValueError):
    pass


def quantities(case):
    """What a case compares; a back-end case with two tone levels adds the follower's IIP3."""
    found = dict(QUANTITIES[case["kind"]])
    if case["kind"] == "back_end" and "two_tone" in case:
        found["iip3_dbv"] = "db"
    return found


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where}: not a number: {value!r}")
    return float(value)


def load_case(path):
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CaseError(f"cannot read case {path.name}: {error}") from error
    if not isinstance(case, dict):
        raise CaseError(f"{path.name}: not a case")
    for key in ("name", "kind", "freq", "corner", "bench"):
        if key not in case:
            raise CaseError(f"{path.name}: missing {key}")
    if case["kind"] not in QUANTITIES:
        raise CaseError(f"{path.name}: unknown kind {case['kind']!r}")
    _number(case["freq"], f"{path.name}: freq")
    if not isinstance(case["bench"], dict) or not isinstance(case.get("misses", {}), dict):
        raise CaseError(f"{path.name}: bench and misses must be tables")
    for name, value in case["bench"].items():
        if name not in ("setting",):
            _number(value, f"{path.name}: bench.{name}")
    if "two_tone" in case:
        tones = case["two_tone"]
        if case["kind"] != "back_end" or not isinstance(tones, list) or len(tones) != 2:
            raise CaseError(f"{path.name}: two_tone needs a back-end case and two tone amplitudes")
        for value in tones:
            if _number(value, f"{path.name}: two_tone") <= 0:
                raise CaseError(f"{path.name}: two_tone amplitudes must be positive")
    unknown = set(case.get("misses", {})) - set(quantities(case))
    if unknown:
        raise CaseError(f"{path.name}: misses name unknown quantities {sorted(unknown)}")
    if case["kind"] == "input":
        for key in ("vdd", "iref", "lg", "c_load", "setting"):
            if key not in case["bench"]:
                raise CaseError(f"{path.name}: bench has no {key}")
        if case["bench"]["setting"] not in ("low", "mid", "high"):
            raise CaseError(f"{path.name}: setting must be low, mid or high")
        case_cell(case)
    else:
        _check_back_end(case, path.name)
    return case


def case_cell(case):
    """lna_core with the case's own sizes, through the design's own reader.

    A case may name a cell description of its own ("cells", from the project's root), for a case written
    against an earlier form of the cell.
    """
    try:
        described = json.loads((design.ROOT / case.get("cells", "design/vglna.cells.json")).read_text())
    except (OSError, TypeError, json.JSONDecodeError) as error:
        raise CaseError(f"{case.get('name')}: cannot read its cell description: {error}") from error
    if "lna_core" not in described:
        raise CaseError(f"{case.get('name')}: its cell description has no lna_core")
    with tempfile.TemporaryDirectory() as folder:
        cells_path = Path(folder) / "cells.json"
        cells_path.write_text(json.dumps({"lna_core": described["lna_core"]}))
        sizing = Path(folder) / "sizing.json"
        sizing.write_text(json.dumps({"cells": str(cells_path), "sizes": {"lna_core": case["sizes"]}}))
        try:
            cells, _ = design.load(sizing)
        except design.DesignError as error:
            raise CaseError(f"{case['name']}: {error}") from error
    return cells["lna_core"]


def _check_back_end(case, name):
    followers = case.get("followers")
    if not isinstance(followers, list) or len(followers) != 4:
        raise CaseError(f"{name}: four followers are needed")
    for position, follower in enumerate(followers):
        for key in ("instances", "w", "l", "nf", "sink", "c_block", "sections"):
            if key not in follower:
                raise CaseError(f"{name}: follower {position + 1} has no {key}")
            _number(follower[key], f"{name}: follower {position + 1}.{key}")
    for key in ("c_gate", "r_gate", "v_gate", "r_ladder", "r_load", "vdd"):
        if key not in case["bench"]:
            raise CaseError(f"{name}: bench has no {key}")
    leg = case.get("open_leg")
    if leg is not None and (isinstance(leg, bool) or leg not in range(6)):
        raise CaseError(f"{name}: open_leg must number a shunt leg of the six-section ladder, 0 to 5")
    if case.get("idle_gates", "coupled") not in ("coupled", "grounded"):
        raise CaseError(f"{name}: idle_gates must be coupled or grounded")
