"""Standard-cell kits on this machine and where their views live under $PDK_ROOT."""

import os
import re
from dataclasses import dataclass

MODELS_REF = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/sky130.lib.spice"
MODELS_SECTION = "tt"
MAGICRC_REF = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

KIT_TABLE = {
    "hd": {
        "signoff": "sky130hd",
        "prefix": "sky130_fd_sc_hd__",
        "vdd": 1.80,
        "shape_cell": "clkinv_4",
        "supply_pins": ("VPWR", "VPB"),
        "ground_pins": ("VGND", "VNB"),
        "liberty": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        "netlist_format": "spice",
        "netlist": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "gds": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
        "lef": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "corner_liberty": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
    },
    "hdll": {
        "signoff": "sky130hdll",
        "prefix": "sky130_fd_sc_hdll__",
        "vdd": 1.80,
        "shape_cell": "clkinv_4",
        "supply_pins": ("VPWR", "VPB"),
        "ground_pins": ("VGND", "VNB"),
        "liberty": "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz",
        "netlist_format": "cdl",
        "netlist": "$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
        "gds": "$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
        "lef": "$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
        "corner_liberty": "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
    },
}

CORNER_PATTERN = re.compile(r"^[a-z]{2}_n?[0-9]+C_[0-9]+v[0-9]+(_[a-z]+)?$")


class KitError(ValueError):
    pass


class PdkError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    key: str
    signoff: str
    prefix: str
    vdd: float
    supply_pins: tuple
    ground_pins: tuple
    netlist_format: str  # spice or cdl
    refs: dict  # view name -> path with a literal $PDK_ROOT
    liberty: str
    netlist: str
    gds: str
    lef: str
    models: str
    magicrc: str

    def cell_name(self, base):
        return self.prefix + base


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    if not os.path.isdir(root):
        raise PdkError(f"PDK_ROOT={root} is not a folder")
    return root


def expand(ref):
    """Resolve a $PDK_ROOT path; the file must exist."""
    root = pdk_root()
    path = ref.replace("$PDK_ROOT", root, 1) if ref.startswith("$PDK_ROOT") else ref
    if not os.path.isfile(path):
        raise PdkError(f"kit file missing: {ref} (PDK_ROOT={root})")
    return path


def check_key(key):
    if key not in KIT_TABLE:
        known = ", ".join(sorted(KIT_TABLE))
        raise KitError(f"unknown kit {key!r}; known kits: {known}")


def get_kit(key):
    check_key(key)
    entry = KIT_TABLE[key]
    refs = {view: entry[view] for view in ("liberty", "netlist", "gds", "lef")}
    refs["models"] = MODELS_REF
    refs["magicrc"] = MAGICRC_REF
    paths = {view: expand(ref) for view, ref in refs.items()}
    return Kit(
        key=key,
        signoff=entry["signoff"],
        prefix=entry["prefix"],
        vdd=entry["vdd"],
        supply_pins=entry["supply_pins"],
        ground_pins=entry["ground_pins"],
        netlist_format=entry["netlist_format"],
        refs=refs,
        **paths,
    )


def shipped_liberty(key, corner_name):
    """Path of the kit's own Liberty for a corner such as ss_n40C_1v44, or None if it ships none."""
    check_key(key)
    if not CORNER_PATTERN.match(corner_name or ""):
        raise KitError(f"garbled corner name {corner_name!r}; expected a name such as tt_025C_1v80")
    ref = KIT_TABLE[key]["corner_liberty"].format(corner=corner_name)
    path = ref.replace("$PDK_ROOT", pdk_root(), 1)
    return path if os.path.isfile(path) else None
