# bocsizer

import os

# Hold numpy's BLAS to one thread before numpy loads. The tool's matrices are small, and a pool of
# BLAS threads beside other runs on the machine slowed one solve from 5 ms to 350 ms.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
