"""A DAC specification as prista size reads it: its own keys, and the rows and corners of its limits file."""

import json
import math
import pathlib
import tomllib

from . import model

ROWS = {
    "dnl": "static.dnl_lsb",
    "dnl_mismatch": "static.dnl_lsb",
    "inl": "static.inl_lsb",
    "inl_yield": "static.inl_ok",
    "reference_current": "static.iref_ua",
    "settling": "settle.fs_settle_ns",
    "sfdr": "fft.sfdr_db",
}
STRETCH = {"settling_fast": "settle.fs_settle_ns", "worst_settling": "settle.worst_settle_ns", "area": "dac8.area_um2"}

PATHS = ("limits", "gates", "sizes", "report")

# the keys of each table; any other key is refused
KEYS = {
    "": {"kit", "block", "bits", "main_bits", "vref", "vrefn", "vdd", "load_pf", *PATHS, "wiring", "hot", "crossing",
         "margin", "rows"},
    "rows": {*ROWS, *STRETCH},
    "wiring": {"vrefp_ohm", "vrefn_ohm"},
    "hot": {"res", "temp"},
    "crossing": {"name", "ron", "caps", "res", "temp", "vdd", "binds"},
    "margin": {"dnl", "inl", "settling", "reference_current", "sfdr_db"},
}


class SpecError(ValueError):
    """A specification that prista size refuses; nothing is written."""


def number(table, key, where, whole=False):
    if key not in table:
        raise SpecError(f"{where}{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}{key}: not a number ({value!r})")
    if whole and value != int(value):
        raise SpecError(f"{where}{key}: not a whole number ({value!r})")
    return value


def read_toml(path, what):
    path = pathlib.Path(path)
    if path.is_dir():
        raise SpecError(f"{path}: a folder, not a {what}")
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such {what}")
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read the {what} ({error.__class__.__name__})")
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})")


def subtable(spec, key, path):
    """A table of the specification, None where it is missing, or SpecError where it is no table."""
    found = spec.get(key)
    if found is not None and not isinstance(found, dict):
        raise SpecError(f"{path}: {key} is not a table")
    return found


def known_keys(spec, path):
    """Refuse the first key that no table of a specification has, naming it and the file."""
    tables = [("", spec)]
    for key in ("wiring", "hot", "margin", "rows"):
        if isinstance(spec.get(key), dict):
            tables.append((key, spec[key]))
    crossings = spec.get("crossing", [])
    if not isinstance(crossings, list) or not all(isinstance(item, dict) for item in crossings):
        raise SpecError(f"{path}: crossing is not a list of tables ([[crossing]])")
    tables += [("crossing", item) for item in crossings]
    for name, found in tables:
        unknown = sorted(set(found) - KEYS[name])
        if unknown:
            where = f"{name}." if name else ""
            raise SpecError(f"{path}: unknown key {where}{unknown[0]}")


def load(path):
    """The specification with its limits rows, corners, crossings and gate table; every path in it is
    taken relative to the specification's own folder, and spec["paths"] holds them resolved."""
    path = pathlib.Path(path)
    spec = read_toml(path, "specification")
    known_keys(spec, path)
    base = path.parent
    if spec.get("kit") != model.KIT:
        raise SpecError(f"kit: unknown kit {spec.get('kit')!r}, only {model.KIT!r} is supported")
    if not isinstance(spec.get("block"), str) or not spec["block"]:
        raise SpecError("block: missing name")
    for key in ("bits", "main_bits"):
        number(spec, key, "", whole=True)
    if (spec["bits"], spec["main_bits"]) != (8, 4):
        raise SpecError(f"bits, main_bits: the model is written for 8 bits with 4 main bits, got {spec['bits']} and {spec['main_bits']}")
    for key in ("vref", "vdd", "load_pf"):
        if number(spec, key, "") <= 0:
            raise SpecError(f"{key}: must be positive")
    spec.setdefault("vrefn", 0.0)
    if not 0 <= number(spec, "vrefn", "") < spec["vref"]:
        raise SpecError(f"vrefn: must lie from 0 up to below vref ({spec['vref']:g} V), got {spec['vrefn']:g}")
    for key in PATHS:
        if not isinstance(spec.get(key), str) or not spec[key]:
            raise SpecError(f"{key}: missing path")
    spec["paths"] = {key: base / spec[key] for key in PATHS}
    wiring = {key: 0.0 for key in KEYS["wiring"]} | (subtable(spec, "wiring", path) or {})
    for key in wiring:
        if number(wiring, key, "wiring.") < 0:
            raise SpecError(f"wiring.{key}: must not be negative")
    spec["wiring"] = {"wire_p_ohm": float(wiring["vrefp_ohm"]), "wire_n_ohm": float(wiring["vrefn_ohm"])}
    hot = subtable(spec, "hot", path)
    if hot is None or hot.get("res") not in model.SHEET:
        raise SpecError("hot.res: missing or not one of typical, high, low")
    number(hot, "temp", "hot.")
    margin = subtable(spec, "margin", path)
    if margin is None:
        raise SpecError("margin: missing")
    for key in ("dnl", "inl", "settling", "reference_current"):
        if not 0 < number(margin, key, "margin.") <= 1:
            raise SpecError(f"margin.{key}: must lie in (0, 1]")
    if number(margin, "sfdr_db", "margin.") < 0:
        raise SpecError("margin.sfdr_db: must not be negative")

    own = subtable(spec, "rows", path) or {}
    limits = read_toml(spec["paths"]["limits"], "limits file")
    if limits.get("kit") != model.KIT:
        raise SpecError(f"{spec['limits']}: kit {limits.get('kit')!r} is not {model.KIT!r}")
    spec["rows"] = rows(limits, spec["limits"])
    # the design's own limits, in place of the limits file's
    for name, limit in own.items():
        if name not in spec["rows"]:
            raise SpecError(f"rows.{name}: {spec['limits']} has no row {name}")
        if number({name: limit}, name, "rows.") <= 0:
            raise SpecError(f"rows.{name}: must be positive")
        spec["rows"][name]["limit"] = limit
    spec["corners"] = corners(limits, spec["limits"])
    spec["crossings"] = crossings(spec.get("crossing", []))
    gates = spec["paths"]["gates"]
    try:
        spec["gate_table"] = model.Gates(json.loads(gates.read_text()))
    except (FileNotFoundError, IsADirectoryError):
        raise SpecError(f"{gates}: no such gate table")
    except (json.JSONDecodeError, UnicodeDecodeError, model.ModelError) as error:
        raise SpecError(f"{gates}: {error}")
    top = float(spec["gate_table"].taps.max())
    if spec["vref"] > top + 1e-9:
        raise SpecError(f"vref: {spec['vref']:g} V is above {top:g} V, the highest tap at which the gate table "
                        f"was measured")
    if spec["vref"] > spec["vdd"]:
        raise SpecError(f"vref: {spec['vref']:g} V is above vdd ({spec['vdd']:g} V)")
    return spec


def rows(limits, where):
    found = {}
    for row in limits.get("spec", []):
        name = row.get("name")
        known = STRETCH if row.get("stretch") else ROWS
        if name not in known or row.get("figure") != known[name]:
            raise SpecError(f"{where}: row {name!r} of figure {row.get('figure')!r} has no figure in the model")
        bounds = [key for key in ("max", "min") if key in row]
        if len(bounds) != 1:
            raise SpecError(f"{where}: row {name} needs exactly one of max and min")
        found[name] = {"bound": bounds[0], "limit": number(row, bounds[0], f"{where}: {name}."),
                       "stretch": bool(row.get("stretch")), "unit": row.get("unit", "")}
    missing = sorted(set(ROWS) - set(found))
    if missing:
        raise SpecError(f"{where}: rows {', '.join(missing)} missing")
    return found


def corners(limits, where):
    found = []
    for corner in limits.get("corner", []):
        name = corner.get("name")
        if not isinstance(name, str):
            raise SpecError(f"{where}: a corner has no name")
        res = corner.get("res", "typical")
        if res not in model.SHEET:
            raise SpecError(f"{where}: corner {name}: res {res!r} is not one of typical, high, low")
        found.append(model.Condition(name, name, name, res, number(corner, "temp", f"{where}: {name}."),
                                     number(corner, "vdd", f"{where}: {name}.")))
    if not found:
        raise SpecError(f"{where}: no corners")
    return found


def crossings(tables):
    found = []
    for table in tables:
        name = table.get("name", "?")
        for key in ("name", "ron", "caps", "res"):
            if not isinstance(table.get(key), str):
                raise SpecError(f"crossing {name}: {key} missing")
        if table["res"] not in model.SHEET:
            raise SpecError(f"crossing {name}: res {table['res']!r} is not one of typical, high, low")
        if not isinstance(table.get("binds"), bool):
            raise SpecError(f"crossing {name}: binds must be true or false")
        condition = model.Condition(name, table["ron"], table["caps"], table["res"],
                                    number(table, "temp", f"crossing {name}."), number(table, "vdd", f"crossing {name}."))
        found.append((condition, table["binds"]))
    return found
