"""Knobs of one calibration by the search bench (`make calibrate`), and what it printed.

A knob is checked before anything is simulated: the corner must be one of the configuration's,
the supply within the specification's 1.62 to 1.98 V and the temperature within -40 to 125 C.
An empty supply or temperature is the corner's own.
"""

import math
import pathlib
import re
import tomllib

SUPPLY_V = (1.62, 1.98)
TEMPERATURE_C = (-40.0, 125.0)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FIGURES = ["final_code", "decisions", "code_error_lsb", "idd_ua", "final_error_mv"]
ROOT = pathlib.Path(__file__).resolve().parents[1]


def number(name, text):
    """The value of knob `name`, a plain decimal number ("37", "-1.5", "1.8e0"), or ValueError."""
    text = str(text).strip()
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{name} = '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{name} = '{text}' is not a finite number")
    return value


def within(name, value, limits, unit):
    least, greatest = limits
    if not least <= value <= greatest:
        raise ValueError(f"{name} = {value:g} {unit} is outside {least:g} to {greatest:g} {unit}")
    return value


def corners(config, root=ROOT):
    """{name: corner table} of every [[corner]] in a configuration and the files it includes,
    whose paths are relative to the project's root."""
    config = pathlib.Path(root) / config
    found, todo = {}, [config]
    while todo:
        table = tomllib.loads(todo.pop().read_text())
        include = table.get("include", [])
        todo.extend(pathlib.Path(root) / path for path in ([include] if isinstance(include, str) else include))
        for corner in table.get("corner", []):
            found[corner["name"]] = corner
    if not found:
        raise ValueError(f"{config} names no corner")
    return found


def knobs(offset_mv, corner, vdd, temp, known):
    """The checked knobs: {offset_mv, corner, vdd, temp, own_vdd, own_temp}.

    `known` is corners()' result. An empty vdd or temp takes the corner's own.
    """
    offset = number("OFFSET_MV", offset_mv)
    corner = str(corner).strip()
    if corner not in known:
        raise ValueError(f"CORNER = '{corner}' is not a corner of the configuration ({', '.join(sorted(known))})")
    own = known[corner]
    result = {"offset_mv": offset, "corner": corner}
    for key, name, text, limits, unit in (("vdd", "VDD", vdd, SUPPLY_V, "V"),
                                          ("temp", "TEMP", temp, TEMPERATURE_C, "C")):
        given = str(text).strip() != ""
        value = number(name, text) if given else float(own[key])
        result[key] = within(name, value, limits, unit)
        result[f"own_{key}"] = not given
    return result


def command(config, checked, out):
    """The signoff sim command of one calibration; a supply or temperature other than the
    corner's own goes in as --at vdd= or --at temp=, which the deck reads as {vdd} and .temp."""
    line = ["signoff", "sim", str(config), "search", "--corner", checked["corner"], "--samples", "0",
            "--at", f"offset_mv={checked['offset_mv']:g}"]
    for key in ("vdd", "temp"):
        if not checked[f"own_{key}"]:
            line += ["--at", f"{key}={checked[key]:g}"]
    return line + ["-j", "1", "--out", str(out)]


def run_folder(out):
    """The one search run folder that signoff sim left under `out`."""
    folders = [path for path in sorted(pathlib.Path(out).glob("spec/search/*")) if path.is_dir()]
    if len(folders) != 1:
        raise ValueError(f"{out}: expected one search run folder, found {len(folders)}")
    return folders[0]


def figures(text):
    """{figure: value} from search_check.py's output; a missing, repeated or garbled figure fails."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times, not once")
        found[name] = number(name, values[0])
    return found
