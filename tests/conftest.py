import pathlib
import sys

# The layout scripts import the shared kit table, layout/sky130.py, as a top-level module.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
