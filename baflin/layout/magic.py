"""Magic Tcl writer and runner, in Magic's internal units (5 nm)."""
import os
import re
import subprocess
from pathlib import Path

UNIT_UM = 0.005


def um(value):
    """Micrometres to internal units, on the 5 nm grid."""
    return int(round(value / UNIT_UM))


class MagicError(RuntimeError):
    pass


class Script:
    def __init__(self, cell):
        self.lines = [
            "snap internal",
            "drc off",
            f"load {cell} -silent",
            "box values 0 0 0 0",
        ]

    def add(self, line):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.add(f"box values {x1} {y1} {x2} {y2}")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.add(f"paint {layer}")

    def via(self, kind, x1, y1, x2, y2, grow_x=None, grow_y=None):
        """A contact area with its two metals grown around it."""
        lower, upper, minimum, grow = VIAS[kind]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if x2 - x1 < minimum or y2 - y1 < minimum:
            raise MagicError(f"{kind} area {x2 - x1} x {y2 - y1} is under {minimum}")
        gx = grow if grow_x is None else grow_x
        gy = grow if grow_y is None else grow_y
        self.paint(lower, x1 - gx, y1 - gy, x2 + gx, y2 + gy)
        self.paint(upper, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        self.paint(kind, x1, y1, x2, y2)

    def via_at(self, kind, x, y, grow_x=None, grow_y=None):
        half = VIAS[kind][2] // 2 + 2
        self.via(kind, x - half, y - half, x + half, y + half, grow_x, grow_y)

    def gencell(self, device, instance, x, y, params):
        """Place a kit device with its lower left corner at (x, y)."""
        self.box(x, y, x, y)
        text = " ".join(f"{key} {value}" for key, value in params.items())
        self.add(f"magic::gencell sky130::{device} {instance} {text}")

    def port(self, name, layer, x1, y1, x2, y2, index):
        self.box(x1, y1, x2, y2)
        self.add(f"label {name} c {layer}")
        self.add("select area label")
        self.add(f"port make {index}")
        self.add("select clear")

    def end(self):
        """The marker that run() looks for, then quit."""
        self.add('puts "BAFLIN DONE"')
        self.add("quit -noprompt")

    def text(self):
        return "\n".join(self.lines) + "\n"


# contact: lower metal, upper metal, least side, growth of both metals
VIAS = {
    "viali": ("locali", "metal1", 34, 8),
    "via1": ("metal1", "metal2", 52, 8),
    "via2": ("metal2", "metal3", 56, 10),
    "via3": ("metal3", "metal4", 64, 12),
}


def run(script_path, work_dir):
    """Run one Magic batch script; a Tcl error or a missing tool is a failure."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.exists():
        raise MagicError(f"no Magic set-up for sky130A at {rcfile}")
    home = Path(work_dir) / "home"
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=pdk_root)
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script_path).resolve())],
            cwd=work_dir, env=env, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError as error:
        raise MagicError("magic is not on PATH") from error
    log = result.stdout + result.stderr
    (Path(work_dir) / (Path(script_path).stem + ".log")).write_text(log)
    if result.returncode != 0 or "BAFLIN DONE" not in log:
        tail = "\n".join(log.splitlines()[-20:])
        raise MagicError(f"magic failed on {script_path}:\n{tail}")
    return log


def read_mag(path):
    """Rectangles of a .mag file by layer, and its FIXED_BBOX (None where it has none)."""
    layers = {}
    layer = None
    bbox = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"<< (\S+) >>", line)
        if match:
            layer = match.group(1)
            continue
        if line.startswith("rect ") and layer:
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
        elif line.startswith("string FIXED_BBOX"):
            bbox = tuple(int(v) for v in line.split()[2:6])
    return layers, bbox
