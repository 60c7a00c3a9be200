"""ORFS platform of Corvane's cells."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from corvane import template as template_module  # noqa: E402
from corvane.cells import SUPPLY, CellError, pin_directions  # noqa: E402
from corvane.lef import number  # noqa: E402

NAME = "corvane"
KIT_PLATFORM = "ihp-sg13g2"
KIT_FILES = {
    "tech_lef": "lef/sg13g2_tech.lef",
    "layer_map": "sg13g2.map",
    "layer_tech": "sg13g2.lyt",
    "layer_props": "sg13g2.lyp",
    "rc": "setRC.tcl",
    "rcx": "rcx_patterns.rules",
}
CORNERS = {"TYP": "tt_1p20V_25C", "SLOW": "ss_1p08V_125C"}
LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
ROUTING = ("Metal2", "Metal5")
TIEHI = "corvane_tiehi"
TIELO = "corvane_tielo"
BUFFER = "corvane_buf_8"
FILLER = "corvane_tap"

# Metal4 straps join the rows' follow-pins and are the block's supply pins
STRAP_LAYER = "Metal4"
STRAP_WIDTH = 1.20
STRAP_SITES = 32


class PlatformError(RuntimeError):
    pass


def need(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlatformError(f"{path} is missing or empty")
    return path


def site_block(site_lef, t):
    text = need(site_lef).read_text()
    found = re.search(rf"^SITE {re.escape(t.site_name)}\n.*?^END {re.escape(t.site_name)}\n", text,
                      re.M | re.S)
    if not found:
        raise PlatformError(f"{site_lef} holds no SITE {t.site_name}")
    block = found.group(0)
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block)
    if not size or abs(float(size.group(1)) - t.site_width) > 1e-9 or abs(float(size.group(2)) - t.height) > 1e-9:
        raise PlatformError(f"SITE {t.site_name} in {site_lef} is not {t.site_width} by {t.height}")
    return block


def tech_lef_text(text, block, t, where="the technology LEF"):
    if re.search(rf"^SITE {re.escape(t.site_name)}\b", text, re.M):
        raise PlatformError(f"{where} already holds SITE {t.site_name}")
    end = text.rfind("END LIBRARY")
    if end < 0:
        raise PlatformError(f"{where} has no END LIBRARY")
    return text[:end] + block + "\n" + text[end:]


def tech_lef(kit_lef, block, t):
    return tech_lef_text(need(kit_lef).read_text(), block, t, kit_lef)


def cell_lef(paths):
    macros = []
    for path in paths:
        text = need(path).read_text()
        found = re.findall(r"^MACRO (\S+)\n.*?^END \1\n", text, re.M | re.S)
        if len(found) != 1:
            raise PlatformError(f"{path} must hold exactly one MACRO, found {len(found)}")
        macros.append(re.search(r"^MACRO .*?^END \S+\n", text, re.M | re.S).group(0))
    return ("# Corvane cells, written by corvane/platform.py from the committed LEF\n"
            "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            + "\n".join(macros) + "\nEND LIBRARY\n")


def liberty_cells(path):
    return re.findall(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", need(path).read_text(), re.M)


def nominal_voltage(path):
    found = re.findall(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", need(path).read_text(), re.M)
    if len(found) != 1:
        raise PlatformError(f"{path} must state one nom_voltage, found {len(found)}")
    return number(float(found[0]))


def make_tracks(t):
    lines = [f"make_tracks {layer} -x_offset {number(t.m2_offset)} -x_pitch {number(t.m2_pitch)} "
             f"-y_offset 0 -y_pitch {number(t.m1_pitch)}" for layer in LAYERS]
    return "\n".join(lines) + "\n"


def supplies():
    power, ground = (name for kind in ("POWER", "GROUND") for name, use in SUPPLY.items() if use == kind)
    return power, ground


def global_connect():
    power, ground = supplies()
    return f"""# Connect every cell's supply pins, written by corvane/platform.py
add_global_connection -net {{{power}}} -pin_pattern {{^{power}$}} -power
add_global_connection -net {{{ground}}} -pin_pattern {{^{ground}$}} -ground
global_connect
"""


def pdn(t):
    power, ground = supplies()
    pitch = STRAP_SITES * t.site_width
    return f"""# Corvane power grid, written by corvane/platform.py
source $::env(PLATFORM_DIR)/global_connect.tcl

set_voltage_domain -name {{CORE}} -power {{{power}}} -ground {{{ground}}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{{STRAP_LAYER}}}

# follow the cells' rails, then join every row by straps
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{number(t.rail_width)}}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{{STRAP_LAYER}}} -width {{{number(STRAP_WIDTH)}}} \\
  -pitch {{{number(pitch)}}} -offset {{{number(pitch / 2)}}} -extend_to_boundary
add_pdn_connect -grid {{grid}} -layers {{Metal1 {STRAP_LAYER}}}
"""


TAPCELL = """# Corvane rows need no tap cells: every cell carries its own ring ties
cut_rows
"""

FASTROUTE = """set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.05
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""


def config(t, cells, pins, vdd):
    power, ground = supplies()
    libs = {corner: f"$(PLATFORM_DIR)/lib/corvane_{name}.lib" for corner, name in CORNERS.items()}
    gds = " ".join(f"$(PLATFORM_DIR)/gds/{cell}.gds" for cell in cells)
    return f"""# Corvane platform for ORFS, written by corvane/platform.py. Do not edit.
export PROCESS = {KIT_PLATFORM}

export TECH_LEF = $(PLATFORM_DIR)/lef/corvane_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/corvane_cells.lef
export TYP_LIB_FILES = {libs["TYP"]}
export SLOW_LIB_FILES = {libs["SLOW"]}
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = {gds}

export PLACE_SITE = {t.site_name}
export FILL_CELLS = {FILLER}
export DONT_USE_CELLS = {FILLER}
export TIEHI_CELL_AND_PORT = {TIEHI} {pins[TIEHI][0]}
export TIELO_CELL_AND_PORT = {TIELO} {pins[TIELO][0]}
export MIN_BUF_CELL_AND_PORTS = {BUFFER} {pins[BUFFER][0]} {pins[BUFFER][1]}
export ABC_DRIVER_CELL = {BUFFER}
export ABC_LOAD_IN_FF = 6.0
export CTS_BUF_LIST = {BUFFER}
export MATCH_CELL_FOOTPRINT = 1

export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export MIN_ROUTING_LAYER = {ROUTING[0]}
export MAX_ROUTING_LAYER = {ROUTING[1]}
export PLACE_DENSITY ?= 0.65

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/corvane.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES = {power} {vdd}
export GND_NETS_VOLTAGES = {ground} 0.0
export IR_DROP_LAYER = Metal1
"""


def layer_tech(text, layer_map):
    if text.count("<map-file>") != 1:
        raise PlatformError("the kit's layer technology must hold exactly one <map-file>")
    return re.sub(r"<map-file>[^<]*</map-file>", f"<map-file>{layer_map}</map-file>", text)


def pin_pairs(cdl_path, cell):
    """Input and output pins of a cell, from its schematic's PININFO, inputs first."""
    try:
        ports, directions = pin_directions(cdl_path, cell)
    except CellError as err:
        raise PlatformError(str(err)) from None
    inputs = [name for name in ports if directions[name] == "INPUT"]
    outputs = [name for name in ports if directions[name] == "OUTPUT"]
    if not outputs:
        raise PlatformError(f"{cell} has no output pin in {cdl_path}")
    return inputs + outputs


def write(out, cells, root=ROOT, flow_home=None, template_path=None):
    t = template_module.load(template_path or root / "tech" / "template.toml")
    flow_home = Path(flow_home or os.environ.get("FLOW_HOME") or "")
    kit = flow_home / "platforms" / KIT_PLATFORM
    if not kit.is_dir():
        raise PlatformError(f"no ORFS platform {KIT_PLATFORM} under {flow_home} (set FLOW_HOME)")
    names = [f"corvane_{cell}" for cell in cells]
    for role in (TIEHI, TIELO, BUFFER, FILLER):
        if role not in names:
            raise PlatformError(f"{role} is not among the cells")

    # gather the views
    lefs = [root / "lef" / f"{name}.lef" for name in names]
    libs = {corner: root / "lib" / f"corvane_{name}.lib" for corner, name in CORNERS.items()}
    gds = [root / "build" / "gds" / f"{name}.gds" for name in names]
    for path in gds:
        need(path)
    for corner, path in libs.items():
        missing = sorted(set(names) - set(liberty_cells(path)))
        if missing:
            raise PlatformError(f"{path} lacks {', '.join(missing)}")
    pins = {name: pin_pairs(root / "cells" / name.removeprefix("corvane_") / f"{name}.cdl", name)
            for name in (TIEHI, TIELO, BUFFER)}

    # write the platform afresh
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds"):
        (out / folder).mkdir(parents=True)
    block = site_block(root / "lef" / "corvane_site.lef", t)
    (out / "lef" / "corvane_tech.lef").write_text(tech_lef(kit / KIT_FILES["tech_lef"], block, t))
    (out / "lef" / "corvane_cells.lef").write_text(cell_lef(lefs))
    for path in libs.values():
        shutil.copyfile(path, out / "lib" / path.name)
    for path in gds:
        shutil.copyfile(path, out / "gds" / path.name)
    shutil.copyfile(need(kit / KIT_FILES["layer_map"]), out / "corvane.map")
    shutil.copyfile(need(kit / KIT_FILES["layer_props"]), out / "corvane.lyp")
    shutil.copyfile(need(kit / KIT_FILES["rc"]), out / "setRC.tcl")
    shutil.copyfile(need(kit / KIT_FILES["rcx"]), out / "rcx_patterns.rules")
    lyt = layer_tech(need(kit / KIT_FILES["layer_tech"]).read_text(), (out / "corvane.map").resolve())
    (out / "corvane.lyt").write_text(lyt)
    (out / "make_tracks.tcl").write_text(make_tracks(t))
    (out / "global_connect.tcl").write_text(global_connect())
    (out / "pdn.tcl").write_text(pdn(t))
    (out / "tapcell.tcl").write_text(TAPCELL)
    (out / "fastroute.tcl").write_text(FASTROUTE)
    (out / "config.mk").write_text(config(t, names, pins, nominal_voltage(libs["TYP"])))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the ORFS platform of Corvane's cells.")
    parser.add_argument("--out", default=str(ROOT / "build" / "platform" / NAME))
    parser.add_argument("cells", nargs="+", help="cell names without the corvane_ prefix")
    args = parser.parse_args(argv)
    try:
        out = write(args.out, args.cells)
    except (PlatformError, template_module.TemplateError) as err:
        print(f"platform: {err}", file=sys.stderr)
        return 1
    print(f"platform: wrote {out} with {len(args.cells)} cells")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
