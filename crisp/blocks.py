"""Read the block table: the blocks there are, which of them are laid out, and what else each one's
signoff configuration includes.

The Makefile reads it through this module's command line, with the system's python3 as it parses,
so the module imports nothing outside the standard library.

    python3 -m crisp.blocks names | laid-out | includes BLOCK
"""

import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = "blocks.toml"
# The block name becomes a subcircuit, file names and signoff keys.
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class BlockError(ValueError):
    """A block table that cannot be read, or a block it does not hold; the message names it."""


# Empty Metal2 tracks that the layout leaves between the gate nets' tracks and those of their
# gate-bias elements in the channel below the array, at most this many.
MAX_GATE_TRACK_GAP = 4


@dataclass(frozen=True)
class Block:
    name: str
    layout: bool
    includes: tuple
    gate_track_gap: int = 0


def _block(name, table, path):
    where = f"{path}: [{name}]"
    if not NAME.fullmatch(name):
        raise BlockError(f"{where}: not a plain name (a letter, then letters, digits and underscores)")
    if not isinstance(table, dict):
        raise BlockError(f"{where}: not a table")
    unknown = set(table) - {"layout", "include", "gate_track_gap"}
    if unknown:
        raise BlockError(f"{where}: unknown field {sorted(unknown)[0]!r}")
    layout = table.get("layout")
    if not isinstance(layout, bool):
        raise BlockError(f"{where}: layout must be true or false")
    includes = table.get("include", [])
    if not isinstance(includes, list) or not all(isinstance(item, str) and item for item in includes):
        raise BlockError(f"{where}: include must be a list of file names")
    gap = table.get("gate_track_gap", 0)
    if isinstance(gap, bool) or not isinstance(gap, int) or not 0 <= gap <= MAX_GATE_TRACK_GAP:
        raise BlockError(f"{where}: gate_track_gap must be a whole number of tracks from 0 to {MAX_GATE_TRACK_GAP}")
    return Block(name, layout, tuple(includes), gap)


def load(path=TABLE):
    """{name: Block} of the table at PATH, in the table's order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: not TOML ({error})") from None
    if not data:
        raise BlockError(f"{path}: no blocks")
    return {name: _block(name, table, path) for name, table in data.items()}


def find(name, path=TABLE):
    blocks = load(path)
    if name not in blocks:
        raise BlockError(f"{path}: no block {name!r}; it holds {', '.join(blocks)}")
    return blocks[name]


def main(argv):
    try:
        if argv == ["names"]:
            print(" ".join(load()))
        elif argv == ["laid-out"]:
            print(" ".join(name for name, block in load().items() if block.layout))
        elif len(argv) == 2 and argv[0] == "includes":
            print(" ".join(find(argv[1]).includes))
        else:
            print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
            return 2
    except BlockError as error:
        print(f"crisp.blocks: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
