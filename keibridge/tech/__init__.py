import copy
import re
import tomllib
from difflib import get_close_matches
from importlib import resources


class Tech:
    def __init__(self, kit, table):
        self.kit = kit
        self.pdk = table["pdk"]
        self.grid = table["grid"]["value"]
        self._layers = table["layers"]
        self._rules = table["rules"]
        self._recipes = table["recipes"]
        roles = table.get("roles", {})
        self._layer_roles = roles.get("layers", {})
        self._rule_roles = roles.get("rules", {})

    def key(self, role):
        """The table's layer for a layer role or key, or None where the kit has no such layer."""
        if role in self._layer_roles:
            return self._layer_roles[role] or None
        if role in self._layers:
            return role
        raise KeyError(f"kit {self.kit} has no layer or layer role {role!r}; roles: {', '.join(self._layer_roles)}")

    def has(self, role):
        return self.key(role) is not None

    def layer(self, name):
        key = self._resolve(name, self._layer_roles, "layer")
        if key not in self._layers:
            raise KeyError(f"kit {self.kit} has no layer {name!r}; known layers: {', '.join(self._layers)}")
        layer, datatype = self._layers[key]["gds"]
        return layer, datatype

    def rule(self, name):
        key = self._resolve(name, self._rule_roles, "rule")
        if key not in self._rules:
            near = ", ".join(get_close_matches(key, list(self._rules) + list(self._rule_roles), n=3)) or "none"
            raise KeyError(f"kit {self.kit} has no rule {key!r}; nearest keys: {near}")
        return self._rules[key]["value"]

    def _resolve(self, name, roles, kind):
        if name not in roles:
            return name
        if not roles[name]:
            raise KeyError(f"kit {self.kit} has no {kind} for role {name!r}")
        return roles[name]

    def recipe(self, name):
        if name not in self._recipes:
            raise KeyError(f"kit {self.kit} has no recipe {name!r}; known recipes: {', '.join(self._recipes)}")
        return copy.deepcopy(self._recipes[name])

    def __repr__(self):
        return f"Tech({self.kit!r})"


def kits():
    return sorted(entry.name[:-len(".toml")] for entry in resources.files(__name__).iterdir() if entry.name.endswith(".toml"))


def load(kit: str) -> Tech:
    table_file = resources.files(__name__) / f"{kit}.toml"
    if not re.fullmatch(r"[a-z0-9][a-z0-9-]*", kit) or not table_file.is_file():
        raise ValueError(f"no technology table for kit {kit!r}; tables exist for: {', '.join(kits()) or 'none'}")
    table = tomllib.loads(table_file.read_text(encoding="utf-8"))
    if table.get("kit") != kit:
        raise ValueError(f"{kit}.toml holds the table of kit {table.get('kit')!r}")
    return Tech(kit, table)
