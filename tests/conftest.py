# ============================================================================
# conftest.py  Lets the tests import each other's record builders
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
