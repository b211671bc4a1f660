"""Draw one single-row PMOS of N fingers of 20/0.5 um in its ring and write its views"""

import sys
import time

from tritile.primitives import mos

fingers, out = int(sys.argv[1]), sys.argv[2]
start = time.perf_counter()
mos("pfet", 20, 0.5, fingers).write(out)
print(f"pmos of {fingers} fingers drawn and written in {time.perf_counter() - start:.3f} s")
