import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def kit_env(kit):
    """Environment of one KLayout run with the kit's macros.

    The kit's PCell library writes a preprocessed module into the temporary folder under a fixed name and removes
    it after loading, so KLayout runs started together each get a folder of their own.
    """
    return os.environ | {"KLAYOUT_PATH": str(kit), "TMPDIR": tempfile.mkdtemp(prefix="klayout-")}
