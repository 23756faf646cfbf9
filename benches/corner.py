# ============================================================================
# corner.py  corner files for bench runs outside signoff
# ============================================================================

import os
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NETLISTS = ROOT / "build" / "netlist"

# The three corners of signoff/pistil.limits.toml, for runs outside signoff
CORNERS = {
    "tt":   {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.20, "temp": 27,  "fref": 250e6},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "temp": 125, "fref": 255e6},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26, "temp": -40, "fref": 245e6},
}

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {KIT}/osdi/psp103.osdi
osdi {KIT}/osdi/psp103_nqs.osdi
osdi {KIT}/osdi/r3_cmc.osdi
osdi {KIT}/osdi/mosvar.osdi
"""

# signoff's environment, as each run reads it
ENVIRONMENT = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP",
               "fref": "SIGNOFF_FREF", "dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER",
               "netlist": "SIGNOFF_NETLIST"}
PATHS = ("dir", "header", "netlist")


class CornerError(Exception):
    pass


def write_files(name, folder, corner=None, cells=None):
    """Header and netlist for a corner outside signoff, in folder.

    corner overrides the named corner's entries (a crossing's supply or
    resistors), and cells lists the netlist files, all of build/netlist with
    the kit's standard cells when left out.
    """
    settings = dict(CORNERS[name], **(corner or {}))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(
        f".lib {KIT}/models/cornerMOSlv.lib {settings['mos']}\n"
        f".lib {KIT}/models/cornerRES.lib {settings['res']}\n"
        f".lib {KIT}/models/cornerCAP.lib {settings['cap']}\n"
        f".temp {settings['temp']}\n")
    netlist = folder / "netlist.spice"
    if cells is None:
        cells = [STDCELLS] + sorted(NETLISTS.glob("*.spice"))
    netlist.write_text("".join(f".include {cell}\n" for cell in cells))
    return {"corner": name, "vdd": settings["vdd"], "temp": settings["temp"], "fref": settings["fref"],
            "dir": folder, "header": header, "netlist": netlist}


def from_environment(keys, environ=None):
    """The run settings that signoff's environment gives, for the keys asked."""
    environ = os.environ if environ is None else environ
    run = {}
    for key in keys:
        variable = ENVIRONMENT[key]
        if variable not in environ:
            raise CornerError(f"{variable} is not set (use --corner outside signoff)")
        value = environ[variable]
        if key in PATHS:
            run[key] = Path(value).resolve()
        elif key == "corner":
            run[key] = value
        else:
            try:
                run[key] = float(value)
            except ValueError:
                raise CornerError(f"{variable} = {value!r} is not a number") from None
    return run


def write_spiceinit(folder):
    init = Path(folder) / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT)
