"""pytest set-up"""

import sys
from pathlib import Path

# Import lacoil from this checkout
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
