"""The model's parameter file: written by the block runs, read by the model."""

import json
from pathlib import Path

import numpy as np

REQUIRED = {
    "corner": str, "temperature_c": float, "code": int, "transistor": dict, "blocks": list, "node": dict,
    "ladder": dict, "loop": dict, "terminations": list, "source_ohms": float, "mismatch": dict,
    "couplings": list, "mode": int, "target_hz": float,
}
SMALL_SIGNAL = ["frequency", "gm", "residue", "noise_frequency", "noise"]
ARRAYS = {
    "node": SMALL_SIGNAL + ["feedback_noise"],
    "ladder": ["frequency", "admittance", "common_impedance", "bare_impedance"],
    "loop": ["frequency", "gain"],
}
DRIVER = ("beta", "vt", "theta", "vov")
SURFACE = ("common_20", "common_11", "common_02", "difference_10", "difference_21",
           "difference_12", "difference_03")


class ParameterError(ValueError):
    """The parameter file is missing, unreadable or incomplete."""


def encode(value):
    if isinstance(value, np.ndarray):
        if np.iscomplexobj(value):
            return {"real": value.real.tolist(), "imag": value.imag.tolist()}
        return value.tolist()
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, dict):
        return {key: encode(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [encode(item) for item in value]
    return value


def decode(value):
    if isinstance(value, dict) and set(value) == {"real", "imag"}:
        return np.array(value["real"]) + 1j * np.array(value["imag"])
    if isinstance(value, dict):
        return {key: decode(item) for key, item in value.items()}
    if isinstance(value, list):
        return [decode(item) for item in value]
    return value


def write(parameters, path):
    Path(path).write_text(json.dumps(encode(parameters), indent=1))
    print(f"model: parameters written to {path}", flush=True)


def read(path):
    """Read and check a parameter file; every gap is an error, never a default."""
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from error
    if not isinstance(raw, dict):
        raise ParameterError(f"{path}: not a parameter file")

    for key, kind in REQUIRED.items():
        if key not in raw:
            raise ParameterError(f"{path}: no {key}")
        if kind is float and isinstance(raw[key], int):
            raw[key] = float(raw[key])
        if not isinstance(raw[key], kind):
            raise ParameterError(f"{path}: {key} is not a {kind.__name__}")
    parameters = decode(raw)
    tone = parameters["transistor"].get("tone_hz")
    if not isinstance(tone, (int, float)) or not 0 < tone < parameters["target_hz"]:
        raise ParameterError(f"{path}: no transistor.tone_hz below the target cutoff")

    groups = [(group, parameters[group], names) for group, names in ARRAYS.items()]
    groups += [(f"blocks[{index}]", block, SMALL_SIGNAL)
               for index, block in enumerate(parameters["blocks"])]
    for label, group, names in groups:
        for name in names:
            if name not in group:
                raise ParameterError(f"{path}: no {label}.{name}")
            array = np.asarray(group[name])
            if array.size < 2 or not np.all(np.isfinite(array)):
                raise ParameterError(f"{path}: {label}.{name} is empty or not finite")
            group[name] = array

    sizes = {block.get("size") for block in parameters["blocks"]}
    for coupling in parameters["couplings"]:
        if coupling["kind"] == "cmff" and coupling["size"] not in sizes:
            raise ParameterError(f"{path}: no block of size {coupling['size']}")
    if parameters["node"].get("size") not in sizes:
        raise ParameterError(f"{path}: no block at the node cell's size")
    for block in parameters["blocks"] + [parameters["node"]]:
        tones = block.get("tones", {})
        for name in ("frequency", "square_common", "cube_difference"):
            array = np.asarray(tones.get(name, []))
            if array.size < 2 or not np.all(np.isfinite(array)):
                raise ParameterError(f"{path}: no tones.{name} at size {block.get('size')}")
            tones[name] = array
    for block in parameters["blocks"]:
        surface = block.get("surface", {})
        for name in SURFACE:
            if not np.isfinite(surface.get(name, np.nan)):
                raise ParameterError(f"{path}: no surface.{name} at size {block.get('size')}")
        for name in DRIVER:
            if not np.isfinite(block.get("driver", {}).get(name, np.nan)):
                raise ParameterError(f"{path}: no driver.{name} at size {block.get('size')}")
        if not block.get("devices"):
            raise ParameterError(f"{path}: no devices at size {block.get('size')}")
    return parameters
