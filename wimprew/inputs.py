import json
import math
import os
import sys
import tomllib
from pathlib import Path

from . import InputError


# FILES

def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: cannot be read as TOML ({error})") from None


class _Pairs(list):
    """An object's key-value pairs as read, before duplicates are looked for."""


def _tree(value, path, place):
    if isinstance(value, _Pairs):
        table = {}
        for key, item in value:
            where = f"{place}.{key}" if place else key
            if key in table:
                raise InputError(f"{path}: {where}: given twice")
            table[key] = _tree(item, path, where)
        return table
    if isinstance(value, list):
        return [_tree(item, path, f"{place}[{index}]") for index, item in enumerate(value)]
    return value


def read_json(path, what=None):
    """JSON with every key once; NaN and Infinity are read, for the readers to refuse by key."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file is missing" + (f" ({what})" if what else ""))
    try:
        data = json.loads(path.read_text(), object_pairs_hook=_Pairs)
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: cannot be read as JSON ({error})") from None
    return _tree(data, path, "")


def write_json(data, path):
    """Written beside the target first and renamed, so a failed write leaves the old file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=2, allow_nan=False) + "\n")
    os.replace(partial, path)


# TYPED FIELDS

def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


class Fields:
    """Typed access to one table of an input file; every error names the file, the table and the key."""

    def __init__(self, data, prefix="", source=None):
        self.data = data
        self.prefix = prefix
        self.source = source

    def where(self, key=""):
        place = f"{self.prefix}{key}".rstrip(".") or "top level"
        return f"{self.source}: {place}" if self.source is not None else place

    def fail(self, key, message):
        raise InputError(f"{self.where(key)}: {message}")

    def only(self, *keys):
        """Refuse any key outside keys, so a misspelled one is never ignored."""
        for key in self.data:
            if key not in keys:
                self.fail(key, f"unknown key, expected one of {', '.join(keys)}")
        return self

    def value(self, key):
        if key not in self.data:
            self.fail(key, "missing")
        return self.data[key]

    def table(self, key):
        value = self.value(key)
        if not isinstance(value, dict):
            self.fail(key, "must be a table")
        return Fields(value, f"{self.prefix}{key}.", self.source)

    def number(self, key, low=None, above=None):
        value = self.value(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"must be a number, not {value!r}")
        if not math.isfinite(value):
            self.fail(key, f"must be a finite number, not {value!r}")
        if above is not None and not value > above:
            self.fail(key, f"must be above {above:g}, not {value:g}")
        if low is not None and value < low:
            self.fail(key, f"must be at least {low:g}, not {value:g}")
        return float(value)

    def count(self, key, low=1):
        value = self.value(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < low:
            self.fail(key, f"must be a whole number of at least {low}, not {value!r}")
        return value

    def text(self, key):
        value = self.value(key)
        if not isinstance(value, str) or not value:
            self.fail(key, f"must be a name, not {value!r}")
        return value

    def names(self, key):
        """A list of names, each given once."""
        value = self.value(key)
        if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
            self.fail(key, "must be a list of names")
        for index, item in enumerate(value):
            if item in value[:index]:
                self.fail(key, f"{item!r} is named twice")
        return value

    def numbers(self, key, above=0.0):
        value = self.value(key)
        if not isinstance(value, list) or not value:
            self.fail(key, "must be a list of numbers")
        for item in value:
            if not is_number(item) or not item > above:
                self.fail(key, f"{item!r} must be a finite number above {above:g}")
        return [float(item) for item in value]


# POST SCRIPTS

def read_pairs(path, names, positive=False, what="file"):
    """A deck's 'name value' pairs; every name in names must be there and finite, and above 0 where
    positive is set."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing, the deck wrote no {what}")
    words = path.read_text().split()
    if len(words) % 2:
        raise InputError(f"{path}: {len(words)} words, expected name and value pairs")
    found = {}
    for name, raw in zip(words[::2], words[1::2]):
        try:
            found[name] = float(raw)
        except ValueError:
            raise InputError(f"{path}: {name} is {raw!r}, not a number") from None
    for name in names:
        if name not in found:
            raise InputError(f"{path}: {name} is missing")
        if not math.isfinite(found[name]):
            raise InputError(f"{path}: {name} is {found[name]:g}")
        if positive and not found[name] > 0:
            raise InputError(f"{path}: {name} must be above 0, not {found[name]:g}")
    return found


def post(name, argv, measure, judge=None, digits=9):
    """A bench's post script: figures of the run folder (argument or SIGNOFF_DIR) printed as
    "name = number", then judged; exit status 1 with one line on stderr on any input error."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise InputError("no run folder: give one or set SIGNOFF_DIR")
        found = measure(folder)
        for key, value in found.items():
            print(f"{key} = {value:.{digits}g}")
        if judge is not None:
            judge(found)
    except InputError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
