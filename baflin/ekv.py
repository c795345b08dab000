"""EKV hand model of one MOS device at a bias current, with parameters fitted to the kit."""
import json
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy as sp

PARAMS = Path(__file__).parent / "data" / "ekv.json"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# Symbolic forms

current, ispec, slope, vsat_param, thermal = sp.symbols("I_D I_spec n lambda_c U_T", positive=True)
coefficient = current / ispec
charge = sp.symbols("q", positive=True)

# gm with velocity saturation (Enz, Chicco and Pezzotta, "Nanoscale MOSFET modeling", part 1)
GM = (current / (slope * thermal)
      * (sp.sqrt((vsat_param * coefficient + 1) ** 2 + 4 * coefficient) - 1)
      / (coefficient * (vsat_param * (vsat_param * coefficient + 1) + 2)))

# normalised source charge in saturation, IC = q^2 + q, and the intrinsic Cgs over Cox W L
SOURCE_CHARGE = (sp.sqrt(1 + 4 * coefficient) - 1) / 2
CGS_NORMALISED = charge * (2 * charge + 3) / (3 * (charge + 1) ** 2)


def taylor_terms():
    """i = I0 + a1 v + a2 v^2 + a3 v^3 about the bias, from gm(I) alone (dI/dV = gm)."""
    first = GM
    second = sp.diff(GM, current) * GM / 2
    third = sp.diff(sp.diff(GM, current) * GM, current) * GM / 6
    return first, second, third


_arguments = (current, ispec, slope, vsat_param, thermal)
gm_numeric = sp.lambdify(_arguments, GM, "numpy")
taylor_numeric = sp.lambdify(_arguments, taylor_terms(), "numpy")
charge_numeric = sp.lambdify((current, ispec), SOURCE_CHARGE, "numpy")
cgs_numeric = sp.lambdify((charge,), CGS_NORMALISED, "numpy")


# Fitted parameters

@lru_cache(maxsize=None)
def _table(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read the EKV parameters: {error}") from error


def corners(path=PARAMS):
    return list(_table(str(path)).get("corners", {}))


def key(kind, l):
    return f"{kind}/{l:g}"


REQUIRED = ("n", "i_spec_sq", "lambda_c", "va", "gmb_ratio", "cox", "cov", "cj", "vt0")


def params(kind, l, corner="tt_27", path=PARAMS):
    table = _table(str(path))
    corners = table.get("corners", {})
    if corner not in corners:
        raise ModelError(f"no EKV fit at corner {corner}")
    name = key(kind, l)
    try:
        devices = corners[corner]["devices"]
        if name not in devices:
            raise ModelError(f"no EKV fit for {name} at {corner}")
        found = dict(devices[name])
        found["temp"] = float(corners[corner]["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the EKV table at {corner} is garbled: {error}") from error
    missing = [field for field in REQUIRED if not isinstance(found.get(field), (int, float))]
    if missing:
        raise ModelError(f"the EKV fit of {name} at {corner} has no {', '.join(missing)}")
    return found


def check_bias(kind, w, l, drain_current):
    if w <= 0 or l <= 0 or not drain_current > 0:
        raise ModelError(f"{kind}: bad size or current ({w}, {l}, {drain_current})")


def biased(kind, w, l, drain_current, corner, path):
    """The fit, UT and Ispec of a device at a bias, after checking the bias."""
    check_bias(kind, w, l, drain_current)
    fit = params(kind, l, corner, path)
    return fit, thermal_voltage(fit["temp"]), fit["i_spec_sq"] * w / l


def point(kind, w, l, drain_current, corner="tt_27", path=PARAMS):
    """Small-signal values of a device of total width w (um) and length l (um) at drain_current (A)."""
    fit, ut, specific = biased(kind, w, l, drain_current, corner, path)
    gm = float(gm_numeric(drain_current, specific, fit["n"], fit["lambda_c"], ut))
    q = float(charge_numeric(drain_current, specific))
    return {
        "ic": drain_current / specific,
        "gm": gm,
        "gmb": fit["gmb_ratio"] * gm,
        "gds": drain_current / fit["va"],
        "cgs": fit["cox"] * w * l * float(cgs_numeric(q)) + fit["cov"] * w,
        "cgd": fit["cov"] * w,
        "cj": fit["cj"] * w,
    }


def idle(kind, w, l, gate, corner="tt_27", path=PARAMS):
    """An idle follower: no current, its source floated up to VDD, its gate at the fitted bias."""
    fit = params(kind, l, corner, path)
    state = fit.get("idle")
    if state is None:
        raise ModelError(f"no idle state fitted for {key(kind, l)} at {corner}")
    if abs(state["gate"] - gate) > 1e-9:
        raise ModelError(f"idle state fitted with the gate at {state['gate']} V, not {gate} V")
    return {"ic": 0.0, "gm": 0.0, "gmb": 0.0, "gds": 0.0,
            "cgs": state["cgs"] * w, "cgd": state["cgd"] * w, "cj": state["cj"] * w}


def taylor(kind, w, l, drain_current, corner="tt_27", path=PARAMS):
    """(a1, a2, a3) of the drain current in the gate-source voltage about the bias."""
    fit, ut, specific = biased(kind, w, l, drain_current, corner, path)
    return tuple(float(term) for term in taylor_numeric(drain_current, specific, fit["n"], fit["lambda_c"], ut))


def gm_over_id(ic, n, lambda_c, ut):
    """gm/ID against the inversion coefficient, for fitting."""
    ic = np.asarray(ic, dtype=float)
    return (np.sqrt((lambda_c * ic + 1) ** 2 + 4 * ic) - 1) / (ic * (lambda_c * (lambda_c * ic + 1) + 2)) / (n * ut)

