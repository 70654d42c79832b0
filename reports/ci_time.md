# CI time on two cores

One whole CI run took 2750 s of wall time (45 min 50 s, 83 min 24 s of user CPU) on a fresh clone of main at commit 87a3cbe with an empty HOME, restricted to two cores. That is 50 s past the 45 minute budget of the design and inside the 60 minute limit of CI, so the budget stands on `signoff/pending` (`project:ci:budget`). The run held the fit of the CI sample from an empty cache at tt (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4), the fit of inv_1 at ss and ff with the other six cells of those corners read from their committed fits, emit-lib at all three corners, the test suite, the kit medians of all three corners (`make medians`) and `signoff run` whole with its four faults, held-out rows at tt, ss and ff, chain-model rows at tt, ss and ff and sta rows at tt. Other jobs ran on the remaining cores of the machine meanwhile.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

The shares of the run are listed below, from the tools' own figures and the file times of the run.

| part | time |
|---|---|
| installation, extraction and fit (`make main`) | 12 min 46 s |
| test suite (608 tests) | 180 s |
| kit medians (`make medians`) | 7 s |
| signoff: held-out and whole-chain rows (21 rows at up to three corners) | 1691 s |
| signoff: logic and arcs | 28 s and 30 s |
| signoff: faults (four) | 93 s |

An earlier run at commit 2436e91 fitted the whole sample at all three corners; it was stopped after 27 min, in the fit at ss, once the fit at tt alone had taken 12.5 min (`project:ci:three-corners`). The run before these, at commit d46edab, fitted and judged tt only and took 39 min 14 s.
