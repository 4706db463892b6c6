# ----------------------------------------------------------------------------
# conftest.py  puts the repository root on the import path
# ----------------------------------------------------------------------------
import pathlib
import sys

ROOT = str(pathlib.Path(__file__).resolve().parents[1])
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
