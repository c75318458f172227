import os
import sys

sys.path.insert(0, os.getcwd())

from kuro import cal  # noqa: E402

figures = cal.analyse(os.path.join(os.environ["SIGNOFF_DIR"], "cal.txt"), float(os.environ["SIGNOFF_VDD"]))
cal.print_figures(figures)
