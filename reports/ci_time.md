# CI time on two cores

One whole CI run took 2353 s of wall time (39 min 14 s, 71 min 58 s of user CPU) on a fresh clone of main at commit d46edab with an empty HOME, restricted to two cores. The run held the fit of the CI sample from an empty cache (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4 at tt, on their C-only extractions), the three committed cells read from their fits, emit-lib, the test suite and `signoff run` whole with its four faults. Other jobs ran on the remaining cores of the machine meanwhile.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

The shares of the run are listed below, from the tools' own figures and the file times of the run.

| part | time |
|---|---|
| extraction and fit of the sample | 15 min 30 s |
| test suite (572 tests) | 265 s |
| signoff: held-out rows and whole-chain benches (21 rows) | 1019 s |
| signoff: logic and arcs | 149 s and 50 s |
| signoff: faults (four) | 118 s |
| installation, emit-lib and the other checks | the rest |

The run before it, at commit 9b30533, took 48 min 15 s. It ran eight ngspice processes at once on the two cores, because the worker count came from os.cpu_count() and not from the cores the process may use, and it simulated every whole chain twice, once for the chain model and once for sta. The figure is inside the 45 minute plan. The ss and ff corners are not in CI yet (`project:ci:three-corners` on signoff/pending).
