"""PRISTA, a segmented resistor-string DAC generator for SKY130."""

import os

# the model's matrices are small; one thread a run, as for ngspice
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
