import os
import sys

sys.path.insert(0, os.getcwd())

from kuro import twotone  # noqa: E402

# both sides at both levels and the slopes are printed before the intercept, which may be refused
figures = twotone.analyse(os.path.join(os.environ["SIGNOFF_DIR"], "iip3.txt"), float(os.environ["SIGNOFF_VDD"]))
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
sys.stdout.flush()
print(f"iip3_dbm = {twotone.intercept(figures):.6g}")
