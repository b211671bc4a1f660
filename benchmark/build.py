"""Draw one cell of the build, or one single-row PMOS of N fingers of 20/0.5 um, and write its views"""

import sys
import time

from tritile.cells import catalogue
from tritile.primitives import mos

which, out = sys.argv[1], sys.argv[2]
start = time.perf_counter()
cell = mos("pfet", 20, 0.5, int(which)) if which.isdigit() else catalogue()[which]()
cell.write(out)
print(f"drawn in {time.perf_counter() - start:.3f} s")
