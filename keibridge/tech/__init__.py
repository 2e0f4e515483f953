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

    def layer(self, name):
        if name not in self._layers:
            raise KeyError(f"kit {self.kit} has no layer {name!r}; known layers: {', '.join(self._layers)}")
        layer, datatype = self._layers[name]["gds"]
        return layer, datatype

    def rule(self, key):
        if key not in self._rules:
            near = ", ".join(get_close_matches(key, self._rules, n=3)) or "none"
            raise KeyError(f"kit {self.kit} has no rule {key!r}; nearest keys: {near}")
        return self._rules[key]["value"]

    def recipe(self, name):
        if name not in self._recipes:
            raise KeyError(f"kit {self.kit} has no recipe {name!r}; known recipes: {', '.join(self._recipes)}")
        recipe = dict(self._recipes[name])
        if "layers" in recipe:
            recipe["layers"] = list(recipe["layers"])
        return recipe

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
