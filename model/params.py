# ==================================================================================================
# params.py  model parameter file, one value a line
# ==================================================================================================
import math
import os
import re


class ModelError(Exception):
    """A parameter set or an input that can't give the model: missing, garbled or out of range."""


LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


def read(path):
    """{name: value} of a parameter file of 'name = value' lines; '#' starts a comment."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            match = LINE.match(text)
            if not match:
                raise ModelError(f"{path}:{number}: not 'name = value': {line.strip()}")
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                raise ModelError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: {name} is not finite")
            if name in values:
                raise ModelError(f"{path}:{number}: {name} is given twice")
            values[name] = value
    if not values:
        raise ModelError(f"{path}: no parameter")
    return values


def write(path, values, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name, value in values.items():
            handle.write(f"{name:<24} = {value:.9g}\n")


def need(values, names):
    """The values of the named parameters; every one must be there."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    return [values[name] for name in names]
