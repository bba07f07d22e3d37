"""Model header and cell netlist for design-time sweeps outside sign-off."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["rx_term", "ctle", "slicer", "mon_slicer", "ladder", "demux", "dco", "phase_sel", "cml2cmos", "div2", "bias"]
# drawn cells, simulated on their merged extraction as in signoff/eyemap.toml
DRAWN = ["dco"]
# the kit's standard cells that spice/first_rank.spice uses, as transistors
KIT_CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkbuf_4",
             "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__clkbuf_16"]


def corner_table():
    with open(ROOT / "signoff" / "eyemap.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def kit_startup(work):
    """Start ngspice with the kit's own settings, as sign-off does, so design-time decks agree with its runs."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return
    spinit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise FileNotFoundError(f"{spinit} is missing")
    lines = ["set num_threads=1"] + [line for line in spinit.read_text().splitlines()
                                      if line.strip().startswith("set ")]
    folder = pathlib.Path(work) / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())


def cell_netlist(cell):
    """The netlist that sign-off simulates for a cell, what it is made from, and the make target that makes it."""
    schematic = ROOT / "cells" / f"{cell}.sch"
    if cell in DRAWN:
        return (ROOT / "build" / "merged" / f"{cell}.spice", [schematic, ROOT / "layout" / f"{cell}.tcl"],
                "extracted")
    return ROOT / "build" / "xschem" / f"{cell}.spice", [schematic], "netlists"


def kit_cells(names=KIT_CELLS):
    """The .subckt blocks of the named standard cells, read from the kit's transistor netlist."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" \
        / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise FileNotFoundError(f"{library} is missing")
    blocks = {}
    current = None
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            current = [line]
            blocks[words[1]] = current
        elif current is not None:
            current.append(line)
            if words[:1] == [".ends"]:
                current = None
    missing = [name for name in names if name not in blocks or blocks[name][-1].split()[:1] != [".ends"]]
    if missing:
        raise ValueError(f"{library} has no complete .subckt for {', '.join(missing)}")
    return "\n".join("\n".join(blocks[name]) for name in names) + "\n"


def write_inputs(name, work):
    corners = corner_table()
    if name not in corners:
        raise ValueError(f"no corner named {name}")
    corner = corners[name]
    process = corner["process"]
    res = corner.get("res", "nom" if process == "tt" else "typical")
    cap = corner.get("cap", res)
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    rescap = "res_typical__cap_typical" if res in ("nom", "typical") else f"res_{res}__cap_{cap}"
    res_param = "nom" if res in ("nom", "typical") else res
    cap_param = "nom" if cap in ("nom", "typical") else cap
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {pdk}/continuous/parameters_fet_{process}.spice",
        f".include {pdk}/continuous/parameters_res_{res_param}.spice",
        f".include {pdk}/continuous/parameters_cap_{cap_param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {pdk}/continuous/models_{part}.spice")
    lines += [
        f".include {pdk}/corners/{process}.spice",
        f".include {pdk}/corners/{process}/specialized_cells.spice",
        f".include {pdk}/rescap/{rescap}.spice",
        f".include {pdk}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    kit_startup(work)
    header = work / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = work / "cells.spice"
    parts = []
    for cell in CELLS:
        path, sources, target = cell_netlist(cell)
        if not path.is_file() or any(path.stat().st_mtime < source.stat().st_mtime for source in sources):
            raise FileNotFoundError(f"{path} is missing or older than its sources: run make {target}")
        parts.append(path.read_text())
    parts.append(kit_cells())
    netlist.write_text("\n".join(parts))
    return header, netlist, corner
