"""Kit facts"""

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

MODEL_LIBRARY = "libs.tech/combined/continuous/models_fet.spice"
GLOBALS = "libs.tech/combined/continuous/models_global.spice"
LAYER_MAP = "libs.tech/klayout/tech/sky130A.lyp"


VACUUM_PERMITTIVITY = 8.854187817e-12


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def kit_path(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root()}")
    return path


def kit_file(relative, kit=KIT):
    path = kit_path(kit) / relative
    if not path.is_file():
        raise KitError(f"kit {kit!r} has no file {relative}")
    return path


def device_name(device):
    if device in DEVICES:
        return DEVICES[device]
    if device in DEVICES.values():
        return device
    raise KitError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")


def _logical_lines(text):
    # join SPICE continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise KitError("model file starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise KitError(f"cannot read {text!r} as a number")
    return float(match.group(1))


def _device_model(lines, name):
    """The model that a device's subcircuit instantiates."""
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0] in "mM":
            if len(words) < 6:
                raise KitError(f"garbled device line in {name}: {line!r}")
            return words[5]
    raise KitError(f"no subcircuit for {name} in the model file")


def bins_from_text(text, device):
    """Return (lmin, lmax, wmin, wmax) in metres for each model bin of device."""
    name = device_name(device)
    lines = _logical_lines(text)
    model = _device_model(lines, name)

    bins = []
    pattern = re.compile(rf"^\.model\s+{re.escape(model)}\.\d+\s", re.IGNORECASE)
    for line in lines:
        if not pattern.match(line):
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        try:
            bins.append(tuple(_number(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")))
        except KeyError as missing:
            raise KitError(f"model bin of {model} has no {missing.args[0]}") from None
    if not bins:
        raise KitError(f"no binned model {model}.N for {name} in the model file")
    return bins


def oxide_from_text(text, device):
    """Gate oxide capacitance in fF/um2 from toxe and epsrox of the device's first model bin."""
    name = device_name(device)
    lines = _logical_lines(text)
    model = _device_model(lines, name)
    for line in lines:
        if line.lower().startswith(f".model {model.lower()}."):
            values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            if "toxe" not in values:
                raise KitError(f"model bin of {model} has no toxe")
            oxide = _number(values["toxe"])
            permittivity = _number(values.get("epsrox", "3.9"))
            if oxide <= 0:
                raise KitError(f"model bin of {model} has toxe = {oxide}")
            return VACUUM_PERMITTIVITY * permittivity / oxide * 1e3
    raise KitError(f"no binned model {model}.N for {name} in the model file")


@lru_cache(maxsize=None)
def _oxide_of_file(path, device):
    return oxide_from_text(Path(path).read_text(), device)


def oxide_capacitance_ff(device, kit=KIT):
    return _oxide_of_file(str(kit_file(MODEL_LIBRARY, kit)), device)


@lru_cache(maxsize=None)
def _bins_of_file(path, device):
    return bins_from_text(Path(path).read_text(), device)


def model_bins(device, kit=KIT):
    return _bins_of_file(str(kit_file(MODEL_LIBRARY, kit)), device)


def f_nm(device, kit=KIT):
    """1F of a device in nm: the least lmin of its binned models."""
    least = min(lmin for lmin, _, _, _ in model_bins(device, kit))
    return int(round(least * 1e9))


def least_width_nm(device, kit=KIT):
    return int(round(min(wmin for _, _, wmin, _ in model_bins(device, kit)) * 1e9))


def mismatch_constants_of_file(path):
    """The threshold matching constant of each device in a kit parameter file, in V um."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no kit parameter file at {path}")
    text = path.read_text()

    constants = {}
    for kind, model in DEVICES.items():
        name = f"sw_mm_vth0_{model}"
        values = re.findall(rf"^\+?\s*{re.escape(name)}\s*=\s*([^\s;]+)", text, re.M)
        if len(values) != 1:
            raise KitError(f"{path} sets {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise KitError(f"{path} gives {name} as {values[0]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise KitError(f"{path} gives {name} as {value}")
        constants[kind] = value
    return constants


def mismatch_constants(kit=KIT):
    return mismatch_constants_of_file(kit_file(GLOBALS, kit))


@dataclass(frozen=True)
class Layer:
    layer: int
    datatype: int


def layers_from_text(text):
    found = dict(re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+/\d+)\s*</name>", text))
    if not found:
        raise KitError("the layer map names no layer")
    return {name: Layer(*map(int, pair.split("/"))) for name, pair in found.items()}


@lru_cache(maxsize=None)
def _layers_of_file(path):
    return layers_from_text(Path(path).read_text())


def layer_map(kit=KIT):
    return _layers_of_file(str(kit_file(LAYER_MAP, kit)))


def layer(name, kit=KIT):
    layers = layer_map(kit)
    if name not in layers:
        raise KitError(f"layer {name!r} is not in the kit's layer map")
    return layers[name]
