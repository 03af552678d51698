"""pytest setup"""

import sys
from pathlib import Path

# Put the project's root on the path, so that clovane imports however pytest is started
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
