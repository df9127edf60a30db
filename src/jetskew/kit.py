"""Facts taken from the process kit: Liberty header, cell structure, LEF area, mismatch sigmas."""

import json
import math
import os
import re
from pathlib import Path

from liberty.parser import LibertyParser

KITS = {
    "sky130hd": {"pdk": "sky130A", "library": "sky130_fd_sc_hd"},
}

CORNERS = {
    "tt": {
        "liberty": "tt_025C_1v80",
        "nominal_section": "tt",
        "mismatch_section": "tt_mm",
    },
}

# header groups that belong to the library, not to a cell
HEADER_GROUPS = (
    "operating_conditions",
    "wire_load",
    "power_lut_template",
    "lu_table_template",
    "normalized_driver_waveform",
)


# bumped whenever read_kit gives other facts, so that an older build/kit cache is read again
FACTS_VERSION = 2


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_paths(kit="sky130hd", corner="tt"):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}', known: {', '.join(KITS)}")
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}', known: {', '.join(CORNERS)}")
    entry = KITS[kit]
    pdk = pdk_root() / entry["pdk"]
    library = entry["library"]
    paths = {
        "pdk": pdk,
        "models": pdk / "libs.tech/combined/sky130.lib.spice",
        "liberty": pdk / f"libs.ref/{library}/lib/{library}__{CORNERS[corner]['liberty']}.lib",
        "lef": pdk / f"libs.ref/{library}/lef/{library}.lef",
        "global_params": pdk / "libs.tech/combined/continuous/models_global.spice",
        "special_mismatch": pdk / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
    }
    for name, path in paths.items():
        if not path.exists():
            raise KitError(f"kit file missing: {name} at {path}")
    return paths


def parse_shipped_liberty(path, cells):
    parser = LibertyParser()
    wanted = set(cells)
    parser.set_cell_name_filter(lambda name: name in wanted)
    library = parser.parse_liberty(Path(path).read_text())
    found = {str(group.args[0]).strip('"') for group in library.get_groups("cell")}
    missing = wanted - found
    if missing:
        raise KitError(f"cells not in {path}: {', '.join(sorted(missing))}")
    return library


def _number(value):
    return float(str(value).strip('"'))


def _index(group, key):
    return [float(x) for x in str(group[key][0]).strip('"').split(",")]


def lef_area(lef_path, cell):
    text = Path(lef_path).read_text()
    match = re.search(rf"MACRO {re.escape(cell)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise KitError(f"no SIZE for {cell} in {lef_path}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _cell_facts(cell_group, lef_path):
    name = str(cell_group.args[0]).strip('"')
    pins = {}
    grids = {}
    degrade = set()
    for pin in cell_group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        entry = {"direction": str(pin["direction"]).strip('"')}
        for key in ("function", "state_function", "internal_node", "clock", "max_transition", "max_capacitance",
                    "three_state", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
            if pin.get(key) is not None:
                entry[key] = str(pin[key]).strip('"')
        pins[pin_name] = entry
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            timing_type = str(timing.get("timing_type", "combinational")).strip('"')
            if timing.get("violation_delay_degrade_pct") is not None:
                degrade.add(_number(timing["violation_delay_degrade_pct"]))
            for table in timing.groups:
                if table.get("index_1") is None:
                    continue
                key = f"{related}->{pin_name}:{timing_type}:{table.group_name}"
                grids[key] = {
                    "template": str(table.args[0]).strip('"'),
                    "index_1": _index(table, "index_1"),
                    "index_2": _index(table, "index_2") if table.get("index_2") is not None else None,
                }
    storage = {}
    for kind in ("ff", "latch", "statetable"):
        for group in cell_group.get_groups(kind):
            storage[kind] = {
                "args": [str(a).strip('"') for a in group.args],
                "attributes": {a.name: str(a.value).strip('"') for a in group.attributes},
            }
    pg_pins = {
        str(group.args[0]).strip('"'): {a.name: str(a.value).strip('"') for a in group.attributes}
        for group in cell_group.get_groups("pg_pin")
    }
    return name, {
        "area": lef_area(lef_path, name),
        "pins": pins,
        "pg_pins": pg_pins,
        "storage": storage,
        "grids": grids,
        "footprint": str(cell_group.get("cell_footprint", "")).strip('"'),
        "clock_gating_integrated_cell": str(cell_group.get("clock_gating_integrated_cell", "")).strip('"'),
        "violation_delay_degrade_pct": sorted(degrade),
    }


def mismatch_constants(paths):
    """Mismatch slopes of the devices in the sequential cells, read from the kit."""
    constants = {}
    text = Path(paths["global_params"]).read_text()
    for device in ("nfet_01v8", "pfet_01v8_hvt", "pfet_01v8", "nfet_01v8_lvt"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+\deE.]+)", text)
        if match:
            constants[f"{device}.vth0"] = float(match.group(1))
    text = Path(paths["special_mismatch"]).read_text()
    for parameter in ("toxe", "vth0", "voff"):
        match = re.search(rf"special_nfet_01v8__{parameter}_slope\s*=\s*([-+\deE.]+)", text)
        if not match:
            raise KitError(f"special_nfet_01v8 {parameter} slope not found")
        constants[f"special_nfet_01v8.{parameter}"] = float(match.group(1))
    return constants


def mismatch_sigma(device, parameter, width, length, constants):
    """One standard deviation of a device parameter under the kit's mismatch formula.

    Widths and lengths are in um, as the kit's subcircuits see them.
    """
    area = math.sqrt(width * length)
    if device == "nfet_01v8" and parameter == "delvto":
        # the kit scales the whole threshold term, mismatch included, by these size factors
        size = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return constants["nfet_01v8.vth0"] / area * size
    if device == "pfet_01v8_hvt" and parameter == "delvto":
        return constants["pfet_01v8_hvt.vth0"] / area
    if device == "special_nfet_01v8":
        slope = constants[f"special_nfet_01v8.{parameter}"]
        if parameter == "toxe":
            return 4.148e-9 * slope / area
        return slope / area
    raise KitError(f"no mismatch formula for {device} {parameter}")


def header_text(library, name):
    """The shipped library group with its cells removed, renamed, as Liberty text."""
    from liberty.types import Group

    header = Group(
        "library",
        [f'"{name}"'],
        attributes=list(library.attributes),
        groups=[g for g in library.groups if g.group_name in HEADER_GROUPS],
        defines=list(library.defines),
    )
    return str(header)


def read_kit(cells, kit="sky130hd", corner="tt"):
    paths = kit_paths(kit, corner)
    library = parse_shipped_liberty(paths["liberty"], cells)
    attributes = {a.name: str(a.value).strip('"') for a in library.attributes}
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError("shipped Liberty has no operating_conditions")
    condition = conditions[0]
    waveform = library.get_groups("normalized_driver_waveform")

    facts = {
        "kit": kit,
        "corner": corner,
        "paths": {k: str(v) for k, v in paths.items()},
        "nominal_section": CORNERS[corner]["nominal_section"],
        "mismatch_section": CORNERS[corner]["mismatch_section"],
        "operating_conditions": str(condition.args[0]).strip('"'),
        "vdd": _number(condition["voltage"]),
        "temperature": _number(condition["temperature"]),
        "thresholds": {
            key: _number(attributes[key]) / 100.0
            for key in (
                "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
            )
        },
        "slew_derate_from_library": _number(attributes["slew_derate_from_library"]),
        "time_unit": attributes["time_unit"],
        "driver_waveform": str(waveform[0].get("driver_waveform_name", "")).strip('"') if waveform else "",
        "mismatch_constants": mismatch_constants(paths),
        "cells": dict(_cell_facts(group, paths["lef"]) for group in library.get_groups("cell")),
        "version": FACTS_VERSION,
    }
    facts["violation_delay_degrade_pct"] = degrade_pct(facts["cells"])
    if facts["time_unit"] != "1ns":
        raise KitError(f"time unit {facts['time_unit']} is not handled")
    facts["header"] = header_text(library, "jetskew__" + corner)
    return facts


def degrade_pct(cells):
    """The pushout of every constraint arc of the cells, which must be one value."""
    values = sorted({value for facts in cells.values() for value in facts["violation_delay_degrade_pct"]})
    if len(values) != 1:
        raise KitError(f"the constraint arcs give violation_delay_degrade_pct {values}, not one value")
    return values[0]


def load_kit(build, cells, kit="sky130hd", corner="tt"):
    """Kit facts, cached in build/kit/<corner>.json for the listed cells."""
    path = Path(build) / "kit" / f"{corner}.json"
    wanted = set(cells)
    if path.exists():
        facts = json.loads(path.read_text())
        current = facts.get("version") == FACTS_VERSION and facts["kit"] == kit
        if current and wanted <= set(facts["cells"]):
            return facts
        # keep the cells already read, so that runs of different cells do not undo each other
        if current:
            wanted |= set(facts["cells"])
    facts = read_kit(sorted(wanted), kit, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(facts, indent=1))
    temporary.replace(path)
    return facts
