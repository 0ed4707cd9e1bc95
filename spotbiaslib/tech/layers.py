"""sky130A layer numbers, read from the kit's KLayout layer properties."""

import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"

# a name without a purpose (urpm) is kept with the purpose None
_NAME = re.compile(r"^\s*([A-Za-z0-9_]+)(?:\.([A-Za-z0-9_]+))?\s*-\s*(\d+)/(\d+)\s*$")
_SOURCE = re.compile(r"^\s*(\d+)/(\d+)(@\d+)?\s*$")


class TechError(RuntimeError):
    pass


class LayerMap:
    def __init__(self, entries, source):
        self.entries = dict(entries)
        self.source = source

    def __call__(self, name, purpose="drawing"):
        """Layer and datatype; purpose None finds an entry named without a purpose."""
        key = (name, purpose)
        title = name if purpose is None else f"{name}.{purpose}"
        if key not in self.entries:
            raise TechError(f"layer {title} is not in {self.source}")
        if self.entries[key] is None:
            raise TechError(f"layer {title} has more than one number in {self.source}")
        return self.entries[key]

    def label(self, name):
        # the kit labels li1 and metals on datatype 5, pins on 16
        return self("{}".format(name), "label")

    def pin(self, name):
        return self(name, "pin")


def kit_layer_file(pdk_root=None, kit=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    kit = kit if kit is not None else os.environ.get("PDK", KIT)
    if kit != KIT:
        raise TechError(f"kit {kit!r} is not supported, spotbiaslib draws {KIT} only")
    if not root:
        raise TechError("PDK_ROOT is not set, the sky130A layer map cannot be read")
    path = Path(root) / kit / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not path.is_file():
        raise TechError(f"layer file {path} not found (PDK_ROOT={root})")
    return path


def parse_layer_properties(path):
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise TechError(f"layer file {path} cannot be parsed: {error}") from error
    entries = {}
    for props in tree.getroot().iter("properties"):
        name = props.findtext("name") or ""
        source = props.findtext("source") or ""
        match = _NAME.match(name)
        numbers = _SOURCE.match(source)
        if not match or not numbers:
            continue
        layer, purpose = match.group(1), match.group(2)
        pair = (int(numbers.group(1)), int(numbers.group(2)))
        if pair != (int(match.group(3)), int(match.group(4))):
            raise TechError(f"layer file {path}: {name!r} disagrees with its source {source!r}")
        # the kit names boundary four times without a purpose, so such a name is ambiguous
        key = (layer, purpose)
        entries[key] = pair if entries.get(key, pair) == pair else None
    if not entries:
        raise TechError(f"layer file {path} holds no layers")
    return entries


@lru_cache(maxsize=None)
def _cached(path):
    return LayerMap(parse_layer_properties(path), str(path))


def layer_map(pdk_root=None, kit=None):
    return _cached(str(kit_layer_file(pdk_root, kit)))
