# ======================================================================
# __init__.py   atitune package
# ======================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
