# Analytic channel slowed by threaded matrix products

The pulse test of the channel took 42 s on a busy machine after taking 4 s on an idle one. The analytic chain matrix was scipy's batched expm over 4000 frequencies of 6 by 6 matrices, whose stacked matrix products go to the threaded BLAS, and with every core loaded those tiny products waited on threads (30 s for the expm alone, 0.4 s with one BLAS thread). The chain matrix is now built from the eigenmodes of ZY with einsum, which agrees with expm to 1e-13 and takes 12 ms for 300 frequencies.
