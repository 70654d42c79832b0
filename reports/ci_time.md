# CI time on two cores

One whole CI run took 3764 s of wall time (62 min 44 s, 111 min 25 s of user CPU) on a fresh clone of main at commit 1a3d63f with an empty HOME, restricted to two cores of a machine on which nothing else of the project ran. Its last line was SIGNOFF PASS. The run held the fit of the whole CI sample (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4) from an empty cache at tt, ss and ff, with the other four cells of every corner, lpflow_inputisolatch_1 among them, read from their committed fits, emit-lib at all three corners, the test suite, the kit medians of all three corners (`make medians`), `signoff run` whole with its five faults, held-out rows of the eight cells at tt, ss and ff, chain-model rows of every chain arc at tt, ss and ff (eleven arcs) and sta rows of every chain arc at tt, and the error histograms (`make histograms`).

The run missed the 45 minute budget of the design (`project:ci:budget`) and the 60 minute limit of CI on this machine. The same machine ran the CI of commit e18682e, with seven cells in the library and no latch rows, in 44 min 22 s in the session before, and the project's own CI reported 2273 s (37 min 53 s) for that commit. The same fit of the sample took about 22 minutes then and about 27 minutes in this run, for the same decks, so this machine ran slower in this session, and the whole run is not a measure of the added work alone. The latch's held-out and whole-chain rows, which are new in this run, took about 141 s and 46 s of CPU at tt in a separate `signoff sim` of each.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

The shares of the run are listed below. The first row is taken from the times of the files that `make main` wrote, the others from the tools' own figures.

| part | this run (1a3d63f) | run at 4356ac8, seven cells in the library |
|---|---|---|
| installation, extraction and fit (`make main`) | about 27 min 0 s | about 22 min 0 s |
| test suite | 229 s (823 tests) | 161 s (700 tests) |
| kit medians (`make medians`) | 7 s of signoff's check | 5 s |
| signoff: held-out and whole-chain rows (30 rows at up to three corners) | 1782 s | 1119 s (27 rows) |
| signoff: logic and arcs | 50 s and 48 s | 39 s and 35 s |
| signoff: faults (five) | 100 s | 85 s |

After this run the simulation pools start their costliest decks first (`spice.run_all`), so that no worker is left alone with a long deck at the end of a pool. That change is in the commit that adds this report, and its effect on the whole run is not measured here.
