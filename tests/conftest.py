"""Test setup"""

import sys
from pathlib import Path

# Import the measure package from this checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
