# =============================================================================
# conftest.py : test set-up for argent-dq
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
