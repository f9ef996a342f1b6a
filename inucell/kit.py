# Kit location for the studies

import os
import sys
from pathlib import Path


def pdk_root():
    """The kit's root from $PDK_ROOT; a run without it stops with a clear error."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        sys.exit(f"{Path(sys.argv[0]).name}: set PDK_ROOT to the folder that holds ihp-sg13g2 (got {root!r})")
    return root
