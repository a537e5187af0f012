# ============================================================================
# __main__.py : python3 -m model, run by signoff for each corner
# ============================================================================

import sys

from .bitfail import main

sys.exit(main())
