"""Kit devices and layers for the drawn Kumsel blocks (IHP SG13G2).

Each device is the kit's own KLayout PCell, generated alone in a fresh
`klayout -zz` process (the kit's PCells are made one at a time), written to a
GDS under build/layout/pcells/ and read into gdstk. Wires, vias, labels and
the arrangement of the devices are drawn by the block scripts with gdstk.
"""
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# (layer, datatype) of the kit's GDS map (libs.tech/klayout/tech/sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

LIB = "SG13_dev"

_SCRIPT = r"""
import json, pya
req = json.loads(open(__REQ__).read())
lib = pya.Library.library_by_name("SG13_dev")
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(req["cell"])
pc = ly.create_cell(req["pcell"], "SG13_dev", req["params"])
if pc is None:
    raise SystemExit("no PCell " + req["pcell"])
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
top.flatten(True)
ly.write(req["out"])
"""


def _build_dir():
    return Path(os.environ.get("KUMSEL_BUILD", "build")) / "layout" / "pcells"


def pcell(kind, **params):
    """The kit's PCell `kind` with string parameters, as a flat gdstk cell.

    The cell's name holds the kind and a short digest of its parameters, so
    equal devices share one cell. A generation that fails stops the drawing.
    """
    params = {k: str(v) for k, v in params.items()}
    digest = hashlib.sha1(json.dumps([kind, params], sort_keys=True).encode()).hexdigest()[:8]
    name = f"{kind}_{digest}"
    out = _build_dir() / f"{name}.gds"
    if not out.exists():
        out.parent.mkdir(parents=True, exist_ok=True)
        # written beside under this process's name, then moved, so that two
        # drawings at once never read a half-written device
        part = out.with_name(f"{name}.{os.getpid()}.gds")
        req = part.with_suffix(".json")
        req.write_text(json.dumps({"cell": name, "pcell": kind, "params": params, "out": str(part)}))
        script = part.with_suffix(".py")
        script.write_text(_SCRIPT.replace("__REQ__", repr(str(req))))
        env = dict(os.environ)
        env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
        run = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not part.exists():
            sys.stderr.write(run.stdout + run.stderr)
            raise RuntimeError(f"PCell {kind} {params} was not generated")
        os.replace(part, out)
        req.unlink()
        script.unlink()
    lib = gdstk.read_gds(str(out))
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise RuntimeError(f"{out} holds no cell {name}")
    return cells[name]
