# CI time on two cores

One whole CI run took 122 s of wall time (2 min 2 s, 2 min 38 s of user CPU) on a fresh clone of main with an empty HOME, restricted to two cores. The sample was tests/cases/ci_sample.txt (inv_1 and lpflow_clkinvkapwr_2 at tt), so the run held the fit from an empty cache, emit-lib, the test suite and `signoff run` whole with its two faults.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

The Python packages were already in the interpreter's site-packages, so pip only checked them. A machine without them also downloads and installs numpy, scipy, pandas, lmfit, liberty-parser, matplotlib and pytest. The shares of the run printed by the tools were 32 s for signoff's faults (each refits lpflow_clkinvkapwr_2 or rereads the cache) and about 30 s for its other checks. The figure is well inside the 45 minute plan, which leaves room for the chain decks and the other cells and corners.
