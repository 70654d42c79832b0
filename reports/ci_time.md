# CI time on two cores

One whole CI run took 2702 s of wall time (45 min 2 s, 79 min 45 s of user CPU) on a fresh clone of main at commit 4356ac8 with an empty HOME, restricted to two cores of a machine on which nothing else ran. The 60 minute limit of CI holds. The 45 minute budget of the design is missed by 2 s, so it is not shown (`project:ci:budget`). The run held the fit of the whole CI sample (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4) from an empty cache at tt, ss and ff, with the other cells of every corner read from their committed fits, emit-lib at all three corners, the test suite, the kit medians of all three corners (`make medians`) and `signoff run` whole with its five faults, held-out rows at tt, ss and ff, chain-model rows of every arc at tt, ss and ff (ten arcs) and sta rows of every arc at tt. Its last line was SIGNOFF OPEN, with only the library item of lpflow_inputisolatch_1 open, which stands on `signoff/pending`.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

The shares of the run are listed below. The first row is taken from the times of the files that `make main` wrote, the others from the tools' own figures.

| part | this run (4356ac8) | run at 753289d, sample afresh at tt only |
|---|---|---|
| installation, extraction and fit (`make main`) | about 22 min 0 s | about 8 min 50 s |
| test suite | 161 s (700 tests) | 168 s (663 tests) |
| kit medians (`make medians`) | 5 s of signoff's check | 6 s |
| signoff: held-out and whole-chain rows (27 rows at up to three corners) | 1119 s | 1344 s |
| signoff: logic and arcs | 39 s and 35 s | 38 s and 44 s |
| signoff: faults (five) | 85 s | 86 s |

The fit of the sample at ss and ff adds about 13 minutes to `make main`, most of it in the chain decks of lpflow_isobufsrc_4 and lpflow_clkinvkapwr_8. The lumped windows and steps of the same commit (design review T6) removed every settling retry and made the signoff rows 225 s shorter, but the chain decks keep their step, so the run ends at the budget and not inside it. The project's CI reported 3792 s for an earlier landing with less work, so a slower host will miss the budget by more.
