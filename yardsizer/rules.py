import json
import os
from pathlib import Path

from yardsizer.errors import InputError

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(InputError):
    pass


def rule_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT: not set; it must name the folder that holds the kit's ihp-sg13g2 folder")
    path = Path(root) / RULE_FILE
    if not path.is_file():
        raise RuleError(f"PDK_ROOT: {root} holds no kit rule file {RULE_FILE}; it must name the folder that holds ihp-sg13g2")
    return path


def load(path=None):
    path = Path(path) if path else rule_path()
    if not path.is_file():
        raise RuleError(f"{path}: no rule file there")
    try:
        data = json.loads(path.read_text())
        table = data["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: not a rule file of the kit ({type(error).__name__}: {error})") from None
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
            raise RuleError(f"{self.path}: {name}: no such rule in the kit's rule file") from None

    def __contains__(self, name):
        return name in self._values
