import json
import os
from pathlib import Path

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(ValueError):
    pass


def rule_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule values can't be read")
    return Path(root) / RULE_FILE


def load(path=None):
    path = Path(path) if path else rule_path()
    if not path.is_file():
        raise RuleError(f"no rule file at {path}")
    try:
        data = json.loads(path.read_text())
        table = data["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"{path} is not a rule file of the kit: {error}") from None
    return Rules(table, path)


class Rules:
    # The kit writes rule names with underscores (Act_a); we use its printed form (Act.a).
    def __init__(self, table, path=None):
        self.path = path
        self._values = {}
        for key, value in table.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                continue
            group, _, rest = key.partition("_")
            self._values[f"{group}.{rest}" if rest else group] = float(value)

    def __getitem__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise RuleError(f"the kit's rule file has no rule {name}") from None

    def __contains__(self, name):
        return name in self._values
