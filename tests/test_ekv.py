"""The EKV table held to ngspice, and the fit arithmetic held to synthetic data."""
import json

import numpy as np
import pytest

from baflin import ekv, ekv_fit, kit

CORNER = "tt_27"
KIND, LENGTH = "nfet_01v8_lvt", 0.15
DEVICE = ekv.key(KIND, LENGTH)


# Fresh ngspice runs

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ekv")
    ekv_fit.run(folder / "ekv.json", [CORNER], [DEVICE], build=folder / "build")
    return json.loads((folder / "ekv.json").read_text())


def test_table_point_regenerates(fresh):
    committed = json.loads(ekv.PARAMS.read_text())
    assert committed["generator"] == ekv_fit.GENERATOR
    ours = fresh["corners"][CORNER]["devices"][DEVICE]
    theirs = committed["corners"][CORNER]["devices"][DEVICE]
    assert set(ours) == set(theirs)
    for name, value in theirs.items():
        assert ours[name] == pytest.approx(value, rel=1e-3), name


def test_gm_against_operating_point(tmp_path):
    # Half the fingers of the fitted device, at IC 1.4. ekv.point gave gm 3.7 % low here.
    device = f"m.xm1.msky130_fd_pr__{KIND}"
    (tmp_path / "op.sp").write_text(
        f"* {DEVICE} operating point\n"
        f".lib {kit.models()} tt\n"
        ".temp 27\n"
        f"XM1 d g 0 0 sky130_fd_pr__{KIND} W=20 L={LENGTH} nf=8\n"
        "Vd d 0 0.6\n"
        "Vg g 0 0.8\n"
        ".control\n"
        "op\n"
        f"let gm = @{device}[gm]\n"
        f"let drain = @{device}[id]\n"
        f"let body = @{device}[gmbs]\n"
        "print gm drain body\n"
        ".endc\n"
        ".end\n"
    )
    output = kit.run(tmp_path / "op.sp")
    figures = kit.figures(output, ["gm", "drain", "body"])

    model = ekv.point(KIND, 20, LENGTH, figures["drain"], CORNER)
    assert model["gm"] == pytest.approx(figures["gm"], rel=0.15)
    assert model["gmb"] == pytest.approx(figures["body"], rel=0.15)


# Fit arithmetic

def test_fit_recovers_synthetic_device():
    ut = ekv.thermal_voltage(27)
    device = ekv_fit.Device("nfet_01v8_lvt", 0.5, 5.0, 4, 0.0)
    known = {"n": 1.35, "i_spec_sq": 8e-7, "lambda_c": 0.3, "va": 6.0, "cox": 8.5e-15, "cov": 2.6e-16, "cj": 1.8e-16}
    specific = known["i_spec_sq"] * device.w / device.l

    ic = np.geomspace(1e-7, 60, 600)
    drain = ic * specific
    charge = ekv.charge_numeric(drain, specific)
    sweep = {
        "id": drain,
        "gm": drain * ekv.gm_over_id(ic, known["n"], known["lambda_c"], ut),
        "gds": drain / known["va"],
        "cgs": -known["cox"] * device.w * device.l * ekv.cgs_numeric(charge),
        "cgdo": np.full(ic.shape, known["cov"] * device.w),
        "capbs": np.full(ic.shape, known["cj"] * device.w),
        "vbs": np.full(ic.shape, -1e-4),
        "vdsat": np.full(ic.shape, 0.1),
        "cj_rev": 1.2e-16 * device.w,
        "vt0": 0.45,
        "gmbs": drain * ekv.gm_over_id(ic, known["n"], known["lambda_c"], ut) * 0.2,
    }
    found = ekv_fit.fit_device(device, sweep, 27, 0.6)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["cj_rev"] == pytest.approx(1.2e-16)
    assert found["vt0"] == 0.45
    assert found["gmb_ratio"] == pytest.approx(0.2)
    assert found["gm_err_max"] < 1e-3


# Failures

def test_missing_table_fails(tmp_path):
    with pytest.raises(ekv.ModelError, match="cannot read"):
        ekv.params(KIND, LENGTH, path=tmp_path / "missing.json")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ekv.json"
    path.write_text('{"corners": {"tt_27": ')
    with pytest.raises(ekv.ModelError, match="cannot read"):
        ekv.params(KIND, LENGTH, path=path)


def test_table_without_a_parameter_fails(tmp_path):
    table = json.loads(ekv.PARAMS.read_text())
    del table["corners"][CORNER]["devices"][DEVICE]["gmb_ratio"]
    path = tmp_path / "ekv.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ekv.ModelError, match="has no gmb_ratio"):
        ekv.point(KIND, 40, LENGTH, 1e-3, CORNER, path)
    # a second file, because tables are cached by path
    del table["corners"][CORNER]["temp"]
    other = tmp_path / "ekv_no_temp.json"
    other.write_text(json.dumps(table))
    with pytest.raises(ekv.ModelError, match="garbled"):
        ekv.params(KIND, LENGTH, CORNER, path=other)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ekv.ModelError, match="no EKV fit at corner"):
        ekv.params(KIND, LENGTH, "tt_300")
    with pytest.raises(ekv_fit.FitError, match="unknown corner"):
        ekv_fit.run(tmp_path / "ekv.json", ["tt_300"], build=tmp_path)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(ekv.ModelError, match="no EKV fit for nfet_01v8/0.15"):
        ekv.params("nfet_01v8", 0.15)
    with pytest.raises(ekv_fit.FitError, match="unknown device"):
        ekv_fit.run(tmp_path / "ekv.json", [CORNER], ["nfet_01v8/0.15"], build=tmp_path)


def test_zero_current_fails():
    with pytest.raises(ekv.ModelError, match="bad size or current"):
        ekv.point(KIND, 40, LENGTH, 0.0)
    drain = np.geomspace(1e-12, 1e-3, 50)
    drain[10] = 0.0
    with pytest.raises(ekv_fit.FitError, match="not positive"):
        ekv_fit.fit_current(drain, drain * 20, 0.0259, 40, LENGTH)


def test_unparseable_output_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot parse"):
        kit.figures("check_model = 7.39e-15\ncheck_measured = 7.38e-1x5\n", ["check_model", "check_measured"])

    names = ["@m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]", "@m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]"]
    path = tmp_path / "sweep_1.txt"
    path.write_text(f" v-sweep {' '.join(names)}\n 0.0 1e-9 1e-11\n 0.005 1.1e-9\n")
    with pytest.raises(ekv_fit.FitError, match="cannot parse"):
        ekv_fit.read_sweep(path, names, 2)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


# Idle follower

def test_idle_values_by_hand():
    # 100 um: overlap 27.3 fF and intrinsic csg -8.1 fF give 35.4 fF of drive into the source
    found = ekv_fit.idle_values({"cgso": 27.3e-15, "csg": -8.1e-15, "cgdo": 27.3e-15, "cgd": -20.2e-15,
                                 "capbs": 2.1e-15}, 100.0)
    assert found["cgs"] == pytest.approx(35.4e-17)
    assert found["cgd"] == pytest.approx(47.5e-17)
    assert found["cj"] == pytest.approx(2.1e-17)
    with pytest.raises(ekv_fit.FitError, match="idle cgs"):
        ekv_fit.idle_values({"cgso": 1e-15, "csg": 2e-15, "cgdo": 1e-15, "cgd": 0.0, "capbs": 1e-15}, 1.0)


def test_idle_state_needs_its_gate_bias_and_a_fit():
    state = ekv.idle("nfet_03v3_nvt", 100.0, 0.5, 0.8)
    assert state["gm"] == 0.0 and state["cgs"] > state["cj"] > 0
    with pytest.raises(ekv.ModelError, match="not 0.9 V"):
        ekv.idle("nfet_03v3_nvt", 100.0, 0.5, 0.9)
    with pytest.raises(ekv.ModelError, match="no idle state"):
        ekv.idle(KIND, 40.0, LENGTH, 0.8)


def test_gate_check_fails_on_a_sign_or_a_gap():
    ekv_fit.check_gate("tt_27", 35.4e-15, 35.3e-15)
    for measured in (-35.4e-15, 30e-15):
        with pytest.raises(ekv_fit.FitError, match="AC measurement"):
            ekv_fit.check_gate("tt_27", 35.4e-15, measured)
