import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "vglna.sizing.json"

MOS_KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8", "nfet_01v8", "nfet_03v3_nvt")
RES_KINDS = ("res_xhigh_po", "res_high_po")
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# the kit refuses a wider nfet_03v3_nvt in one instance, so wide followers are repeated
NVT_MAX_WIDTH = 100.0

# res_high_po at the kit's typical section: one contact end (ohms) and the body per um of length. The 0.35 and
# 1.41 um entries are ngspice's own at 27 C (2 and 20 um long), because the section's formula read 7 % and 3 %
# high there.
HIGH_PO = {0.35: (963.2, 994.96), 0.69: (389.90, 491.36), 1.41: (277.89, 230.31),
           2.85: (130.36, 113.56), 5.73: (68.05, 56.46)}


class DesignError(ValueError):
    pass


def load(sizing_path=SIZING):
    """Cell definitions with the sizes merged in, keyed by cell name."""
    sizing_path = Path(sizing_path)
    try:
        sizing = json.loads(sizing_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DesignError(f"cannot read the design description: {error}") from error
    return merged(sizing, sizing_path.name), sizing


def merged(sizing, source="the sizing"):
    """Cell definitions with the sizes of a sizing already read merged in, keyed by cell name."""
    try:
        cells = json.loads((ROOT / sizing["cells"]).read_text())
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise DesignError(f"cannot read the design description: {error}") from error

    found = {}
    for cell_name, cell in cells.items():
        sizes = sizing.get("sizes", {}).get(cell_name)
        if sizes is None:
            raise DesignError(f"{cell_name}: no sizes in {source}")
        devices = {}
        for name, device in cell["devices"].items():
            if name not in sizes:
                raise DesignError(f"{cell_name}.{name}: no size")
            devices[name] = {**device, **sizes[name]}
            check_device(cell_name, name, devices[name])
        extra = set(sizes) - set(devices)
        if extra:
            raise DesignError(f"{cell_name}: sizes for unknown devices {sorted(extra)}")
        found[cell_name] = {"ports": cell["ports"], "devices": devices}
    return found


def check_device(cell_name, name, device):
    kind = device["kind"]
    where = f"{cell_name}.{name}"
    if kind in MOS_KINDS:
        for key in ("d", "g", "s", "b", "w", "l", "nf"):
            if key not in device:
                raise DesignError(f"{where}: missing {key}")
        if device["w"] <= 0 or device["l"] <= 0 or int(device["nf"]) < 1 or int(device.get("count", 1)) < 1:
            raise DesignError(f"{where}: bad size")
        if kind == "nfet_03v3_nvt" and device["w"] * device["nf"] > NVT_MAX_WIDTH:
            raise DesignError(f"{where}: nfet_03v3_nvt wider than {NVT_MAX_WIDTH:g} um in one instance")
    elif kind in RES_KINDS:
        if device.get("w") not in RES_WIDTHS:
            raise DesignError(f"{where}: {kind} width must be one of {sorted(RES_WIDTHS)}")
        if device.get("l", 0) < 0.5:
            raise DesignError(f"{where}: resistor shorter than 0.5 um")
    elif kind == "cap_mim_m3_1":
        for key in ("w", "l"):
            if not 2.0 <= device.get(key, 0) <= 30.0:
                raise DesignError(f"{where}: MIM {key} outside 2 to 30 um")
        if int(device.get("count", 1)) < 1:
            raise DesignError(f"{where}: bad count")
    else:
        raise DesignError(f"{where}: unknown kind {kind}")


def model_name(device):
    kind = device["kind"]
    if kind in RES_KINDS:
        return f"sky130_fd_pr__{kind}_{RES_WIDTHS[device['w']]}"
    return f"sky130_fd_pr__{kind}"


def instance_names(name, device):
    """Instance names of a described device, one for each repeated instance or MIM unit."""
    count = int(device.get("count", 1))
    return [f"{name}_{unit}" for unit in range(count)] if count > 1 else [name]


def mim_farads(w, l):
    """cap_mim_m3_1 at the kit's typical section: 2 fF/um2 on (w + 0.15) (l + 0.15)."""
    return 2.0e-15 * (w + 0.15) * (l + 0.15)


def xhigh_po_ohms(w, l, temp=25.0):
    """res_xhigh_po at the kit's typical section, without its voltage coefficients.

    The body is 2 kOhm/sq on the trimmed length and width, narrowed again below
    0.69 um for current crowding, and each end adds a head resistance. Both
    follow the kit's temperature coefficients about 25 C.
    """
    width = xhigh_po_width(w)
    rise = temp - 25.0
    body = 2000.0 * (l - 0.0592) / width * (1 - 2.47e-3 * rise + 2.7e-6 * rise ** 2)
    return body + 2 * xhigh_po_head_ohms(w, temp)


def xhigh_po_width(w):
    return w - 0.056 - 0.0672 * max(0.69 - w, 0.0)


def xhigh_po_head_ohms(w, temp=25.0):
    """One head of a res_xhigh_po at the kit's typical section.

    The kit writes the body as a resistor whose value is an expression of its own voltage, which ngspice
    treats as noiseless, so in an ngspice noise analysis the two heads are the whole noise of the resistor.
    """
    rise = temp - 25.0
    return 188.2 / (xhigh_po_width(w) + 1.41) * (1 - 4.3e-4 * rise - 1.3e-5 * rise ** 2)


def high_po_ohms(w, l, temp=27.0):
    """res_high_po at the kit's typical section: the body follows its temperature coefficients, the end does not."""
    end, per_um = HIGH_PO[w]
    rise = temp - 27.0
    return end + per_um * l * (1 + 0.514e-3 * rise + 0.122e-5 * rise ** 2)


def resistor_ohms(device, temp=27.0):
    """A described resistor of either kind at a temperature."""
    if device["kind"] == "res_xhigh_po":
        return xhigh_po_ohms(device["w"], device["l"], temp)
    if device["kind"] == "res_high_po":
        return high_po_ohms(device["w"], device["l"], temp)
    raise DesignError(f"no resistance for the kind {device['kind']}")


def high_po_length(w, ohms):
    """Length of a res_high_po of this width that gives these ohms at 27 C."""
    end, per_um = HIGH_PO[w]
    return (ohms - end) / per_um
