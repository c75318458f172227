import os
import sys

sys.path.insert(0, os.getcwd())

from kuro import detnoise  # noqa: E402

# an estimate from .noise at an operating point, since ngspice's devices make no noise in a transient
for name, value in detnoise.analyse(os.environ["SIGNOFF_DIR"]).items():
    print(f"{name} = {value:.6g}")
