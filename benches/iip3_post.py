import os
import sys

sys.path.insert(0, os.getcwd())

from kuro import twotone  # noqa: E402

for name, value in twotone.analyse(os.path.join(os.environ["SIGNOFF_DIR"], "iip3.txt")).items():
    print(f"{name} = {value:.6g}")
