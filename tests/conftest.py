import os

# One BLAS thread, set before numpy loads. The pole fits are small, and threads on a
# loaded machine made them a hundred times slower.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
