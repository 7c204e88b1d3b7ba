"""LEF macro reader"""
import re

MACRO = re.compile(r"^MACRO (\S+)[ \t]*\n.*?^END \1[ \t]*$", flags=re.S | re.M)


class LefError(ValueError):
    """The LEF cannot be read as written."""


def macros(text, path):
    """(name, block) of each MACRO in order, the block from its MACRO line to its END line."""
    names = re.findall(r"^MACRO (\S+)", text, flags=re.M)
    if not names:
        raise LefError(f"{path} holds no MACRO")
    blocks = [(m.group(1), m.group(0)) for m in MACRO.finditer(text)]
    closed = {name for name, _ in blocks}
    for name in names:
        if name not in closed:
            raise LefError(f"{path}: MACRO {name} has no END {name}")
    return blocks


def size(name, block, path):
    """(width, height) in um of one MACRO block."""
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, flags=re.M)
    if found is None:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    try:
        return float(found.group(1)), float(found.group(2))
    except ValueError:
        raise LefError(f"{path}: MACRO {name}: cannot read {found.group(0).strip()}") from None
