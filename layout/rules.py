# ==============================================================================
# rules.py    LU.b and wide-metal spacing of one cell of a GDS
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))

from indigo_vref.layout_rules import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
