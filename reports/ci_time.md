# CI time on two cores

One whole CI run took 998 s of wall time (16 min 37 s, 23 min 40 s of user CPU) on a fresh clone of main at commit 9e2b9fe with an empty HOME, restricted to two cores. The sample was tests/cases/ci_sample.txt (inv_1 and lpflow_clkinvkapwr_2 at tt), so the run held the fit from an empty cache with the lumped and chain benches, emit-lib, the test suite and `signoff run` whole with its two faults.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

The shares of the run printed by the tools are listed below.

| part | time |
|---|---|
| test suite (440 tests) | 231 s |
| signoff: held-out and whole-chain rows | 236 s |
| signoff: faults (each refits lpflow_clkinvkapwr_2 or rereads the cache) | 320 s |
| signoff: arcs and logic | 118 s each |
| fit, emit-lib and the other checks | the rest |

The Python packages were already in the interpreter's site-packages, so pip only checked them. The first release took 122 s. The chain decks of both cells (13 input slews, fanouts 1 to 8, 3 stages) and their held-out and whole-chain runs under signoff make most of the difference. The figure is inside the 45 minute plan, but the planned sample of four cells at three corners will not fit with chains of lpflow_isobufsrc_4, whose two tt chain decks had not finished after 41 minutes at a 0.25 ps step limit (a run stopped before the 2 ps limit of the chain decks was adopted; it stands on signoff/pending).
