# CI time on two cores

One whole CI run took 2216 s of wall time (36 min 56 s, 65 min 56 s of user CPU) on a fresh clone of main at commit 753289d with an empty HOME, restricted to two cores of an otherwise idle machine. That is inside the 45 minute budget of the design and the 60 minute limit of CI. The run held the fit of the CI sample from an empty cache at tt (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4), the fit of inv_1 and lpflow_clkinvkapwr_2 at ss and ff with the other cells of those corners read from their committed fits, emit-lib at all three corners, the test suite, the kit medians of all three corners (`make medians`) and `signoff run` whole with its five faults, held-out rows at tt, ss and ff, chain-model rows of every arc at tt, ss and ff (ten arcs) and sta rows of every arc at tt.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

The shares of the run are listed below, from the tools' own figures. The first row is the remainder.

| part | time |
|---|---|
| installation, extraction and fit (`make main`), by difference | about 8 min 50 s |
| test suite (663 tests) | 168 s |
| kit medians (`make medians`) | 6 s of signoff's check |
| signoff: held-out and whole-chain rows (27 rows at up to three corners) | 1344 s |
| signoff: logic and arcs | 38 s and 44 s |
| signoff: faults (five) | 86 s |

The budget is not shown for every host. The project's CI reported 3792 s for the landing before this commit, and the run before this one on this machine, at commit 87a3cbe, took 2750 s (45 min 50 s) while other jobs ran on the remaining cores, 50 s past the budget. The sample is still fitted afresh at tt only (`project:ci:three-corners`), so the whole CI configuration that the design asks for has not been timed.
