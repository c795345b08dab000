"""Hdl21 netlist writer with sky130-hdl21 devices, run in its own venv (hdl21-requirements.txt)."""
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

from baflin import design


def kit_modules():
    modules = [*sky130.xtors.values(), *sky130.ress.values(), *sky130.caps.values()]
    return {module.name: module for module in modules}


def device_calls(cell_name, name, device, kit):
    """(instance name, device call, pin map, parameters to write) for one described device."""
    model = design.model_name(device)
    if model not in kit:
        raise design.DesignError(f"{cell_name}.{name}: sky130-hdl21 has no {model}")
    module = kit[model]
    kind = device["kind"]

    names = design.instance_names(name, device)
    if kind in design.MOS_KINDS:
        params = sky130.MosParams(w=device["w"] * device["nf"], l=device["l"], nf=int(device["nf"]))
        pins = {pin: device[pin] for pin in ("d", "g", "s", "b")}
        return [(instance, module(params), pins, ("w", "l", "nf")) for instance in names]

    if kind in design.RES_KINDS:
        params = sky130.Sky130PrecResParams(l=device["l"])
        pins = {pin: device[pin] for pin in ("p", "n", "b")}
        return [(name, module(params), pins, ("l",))]

    # one instance per MIM unit, top plate on p
    params = sky130.Sky130MimParams(w=device["w"], l=device["l"])
    pins = {"p": device["top"], "n": device["bot"]}
    return [(instance, module(params), pins, ("w", "l")) for instance in names]


def build(cell_name, cell):
    """The cell as an Hdl21 module, and the parameter names to keep on each instance."""
    module = h.Module(name=cell_name)
    nets = {}
    for port in cell["ports"]:
        nets[port] = module.add(h.Port(name=port))

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Signal(name=name))
        return nets[name]

    kit = kit_modules()
    kept = {}
    for name, device in cell["devices"].items():
        for instance_name, call, pins, names in device_calls(cell_name, name, device, kit):
            module.add(call(**{pin: net(value) for pin, value in pins.items()}), name=instance_name)
            kept[instance_name] = names
    return module, kept


def prune(package, kept):
    # sky130-hdl21 writes every field of its paramclasses, among them ad, As, pd and ps as
    # expressions that ngspice evaluates to nonzero junction areas. Drop all but the sizes that
    # the description sets, so the kit defaults apply as they do for the fallback netlist.
    for module in package.modules:
        for instance in module.instances:
            names = kept[instance.name]
            parameters = [param for param in instance.parameters if param.name in names]
            if sorted(param.name for param in parameters) != sorted(names):
                raise RuntimeError(f"{instance.name}: Hdl21 wrote {[param.name for param in instance.parameters]}")
            del instance.parameters[:]
            instance.parameters.extend(parameters)


def write(cell_name, out_dir, sizing_path=design.SIZING):
    cells, _ = design.load(sizing_path)
    if cell_name not in cells:
        raise design.DesignError(f"no cell {cell_name}")
    module, kept = build(cell_name, cells[cell_name])
    package = h.to_proto(module)
    prune(package, kept)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell_name}.spice"
    with path.open("w") as dest:
        dest.write(f"* {cell_name}: written by baflin.netlist.hdl21_gen from {Path(sizing_path).name}\n")
        h.netlist(package, dest, fmt="spice")
    return path

