#!/usr/bin/env python3
# ============================================================================
# draw_core.py : streams the drawn core to GDS
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import column   # noqa: E402
import replica  # noqa: E402


def main(argv):
    out_dir = Path(argv[0] if argv else "build/layout")
    out_dir.mkdir(parents=True, exist_ok=True)
    replica.draw_all(str(out_dir))
    column.draw_all(str(out_dir))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
