# ============================================================================
# rules.py  Reader of the rule table
# ============================================================================

import re
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sg13g2_hv.yaml"
GROUPS = ("layers", "kit", "template", "hardening")
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class RuleError(Exception):
    pass


def shown(path):
    """Path for a file header or a message, relative to the repository, so that
    every clone writes the same bytes; a file outside it is named alone."""
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(ROOT).as_posix()
    except ValueError:
        return resolved.name


class Rules:
    def __init__(self, path=TABLE):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as err:
            raise RuleError(f"{self.path}: cannot read rule table ({err.strerror})") from err
        try:
            data = yaml.safe_load(text)
        except yaml.YAMLError as err:
            raise RuleError(f"{self.path}: garbled rule table: {err}") from err
        if not isinstance(data, dict):
            raise RuleError(f"{self.path}: garbled rule table: not a mapping")
        for group in GROUPS:
            if not isinstance(data.get(group), dict):
                raise RuleError(f"{self.path}: garbled rule table: no '{group}' section")
        self.data = data

    def _entry(self, group, name):
        entry = self.data[group].get(name)
        if entry is None:
            raise RuleError(f"{self.path}: no rule '{name}' in section '{group}'")
        return entry

    def value(self, group, name):
        entry = self._entry(group, name)
        if not isinstance(entry, dict) or "value" not in entry:
            raise RuleError(f"{self.path}: rule '{name}' in section '{group}' has no value")
        return entry["value"]

    def number(self, group, name):
        value = self.value(group, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{self.path}: rule '{name}' in section '{group}' is not a number")
        return value

    def kit(self, name):
        return self.number("kit", name)

    def template(self, name):
        return self.value("template", name)

    def hardening(self, name):
        return self.value("hardening", name)

    def storage_node(self):
        name = self.template("storage_node")
        if not isinstance(name, str) or not NET.fullmatch(name):
            raise RuleError(f"{self.path}: template storage_node {name!r} is not a net name")
        return name

    def layer(self, name):
        pair = self.data["layers"].get(name)
        if pair is None:
            raise RuleError(f"{self.path}: no layer '{name}'")
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in pair)):
            raise RuleError(f"{self.path}: layer '{name}' is not [layer, datatype]")
        return tuple(pair)

    def section(self, name):
        return self._entry("kit", name).get("section")
