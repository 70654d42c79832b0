# CI time on two cores

## The project's CI

The project's CI ran `.ci/run` on the landing of commit 3b75ddc, the latch back in the tt and ss libraries with the between-points gate at tt, and passed in 2554 s (42 min 34 s), as the issue tracker's record of that landing gives it: within the 45 minute budget of the design, with 146 s to spare. The record gives the whole time only, not its phases, and the machine is of the project's kind, whose settings give 2 cores. The landing before it, of commit 066047b, passed in 1312 s, where a clean-clone run of 8721ef9, which 066047b follows with one report, took 2124 s on two cores of this 8-core development machine; the clean-clone runs at 0fbadf6 and 109b144 below took 3258 s and 3590 s. So runs here take about 1.3 to 1.6 times CI's time, and the runs below, all of this machine, measure the shares of the run and what changed, while the budget is judged by CI's own run. The gate at ss took 346 s on two cores here, more than the 146 s that CI had to spare, so CI runs it at tt only (`project:gate:checkgate-ss` on `signoff/pending`).

## Clean-clone runs on this machine

One whole CI run took 3258 s of wall time (54 min 18 s) on a fresh clone of main at commit 0fbadf6 with an empty HOME, restricted to two cores (`taskset -c 0,1`) of an 8-core machine. Its last line was SIGNOFF PASS, with lpflow_inputisolatch_1 in the tt and ss libraries and the between-points gate of its check tables at tt (1412 quarter points checked, none failed). It is past the 45 minute budget of the design and within the 60 minute limit; CI's own run of 3b75ddc, above, is within the budget. The run held the fit of the whole CI sample (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4) from an empty cache at tt, ss and ff, with the other four cells of every corner read from their committed fits, emit-lib at all three corners, the test suite (1108 tests), the kit medians of all three corners (`make medians`), `signoff run` whole with its six faults, held-out rows of the eight cells at tt, ss and ff, chain-model rows of every chain arc at tt, ss and ff (eleven arcs), sta rows of the eleven chain arcs of the written tt and ss libraries, the gate, and the error histograms (`make histograms`). A run of the latch's refined check grids at ss (`tools/constraint_cost.py refined`, run R2 of `reports/constraint_cost.md`) ran on four other cores during its first 11 minutes; apart from it only short commands ran on other cores.

A second run in the same way on a fresh clone of commit 109b144, which changed only documents, reports and `signoff/pending`, took 3590 s (59 min 50 s) with no other job on the machine beyond two runs of one ngspice deck (about 40 s) on other cores: `make main` 1327 s, `make test` 398 s (pytest 391 s), `make medians` 11 s, `signoff run` 1845 s (held-out, whole-chain and gate rows 1714 s, logic 215 s, arcs 180 s, faults 130 s) and `make histograms` 9 s, with the same last line and every figure of check spec equal to the first run's. That is 10 s inside the 60 minute limit.

A third run in the same way on a fresh clone of commit 034fac0, which after 3b75ddc adds the changes to the cached fit and the retried deck names of 9b579da, a test, and documents, took 3245 s (54 min 5 s) with no other job on the machine: `make main` 1354 s, `make test` 336 s (pytest 328 s, 1110 tests), `make medians` 8 s, `signoff run` 1540 s (held-out, whole-chain and gate rows 1455 s, logic 134 s, arcs 64 s, faults 84 s; the gate's bench 321 s of wall time) and `make histograms` 7 s. Its last line was SIGNOFF PASS, and `build/signoff/iffy_effort/spec/values.csv`, every figure of check spec, is the same file as that of the run at 0fbadf6 byte for byte.

A fourth run in the same way on a fresh clone of commit e8898ad, which after 034fac0 changes only how run_round names a deck that runs again (the same names for every label in use) and two documents, took 3598 s (59 min 58 s), 2 s inside the 60 minute limit, with no other job on the machine: `make main` 1349 s, `make test` 388 s (pytest 382 s, 1110 tests), `make medians` 12 s, `signoff run` 1842 s (held-out, whole-chain and gate rows 1749 s, logic 245 s, arcs 298 s, faults 92 s) and `make histograms` 7 s. Its last line was SIGNOFF PASS with the same item counts and kit medians, and its `values.csv` is the same file as at 0fbadf6 byte for byte. The same work thus took from 3245 s to 3598 s on this machine from one run to the next, the sign-off's logic and arcs checks from 64 s to 298 s of it.

The sign-off grew by the gate and the latch's sta rows: its held-out, whole-chain and gate rows took 1393 s and 1714 s in the two runs against 858 s at e64eb98, and the gate alone took 411 s on two cores under `signoff sim`. The fit of `make main` took 1393 s and 1327 s against 914 s for the same work at e64eb98 (the latch is read from its committed fit in all three, and no latch deck ran). This machine is slower per simulation than the one of the earlier runs: the tt lumped deck of inv_1 A to Y (842 transients) from the build of the second run took 18.8 s and 19.2 s of ngspice CPU run bare on one core, against 11.9 s for the cheapest 842-transient tt lumped deck of run 5 of `reports/bench.md` (e64eb98), whose record does not name its deck. The gate at ss as well (346 s under `signoff sim`) is left out of CI for the budget (`project:gate:checkgate-ss`).

The run at e64eb98, before the latch returned, took 2105 s (35 min 5 s) with the last line SIGNOFF OPEN (the latch's present items at tt and ss on `signoff/pending`), while a full fit of the eight cells ran on five other cores and a run of the latch's check grids on one more during its first 30 minutes. The run at 841b93d below, with the earlier domain, took 2108 s with no other simulation on the machine; a second run in the same way, on a fresh clone of commit 7bd3d09 (which changed only documents and `signoff/pending`), took 2163 s (36 min 3 s): `make main` 745 s, `make test` 338 s, `make medians` 9 s, `signoff run` 1063 s (held-out and whole-chain rows 974 s, faults 88 s) and `make histograms` 8 s, with the same last line.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

## Shares of the run

`.ci/run` prints the seconds since its start at every phase (`ci: PHASE at N s`) from commit 93b28b1 on. The signoff rows give the checks' own times. The run at 8709053, the last with repeated loads, has no phase marks, and it shared the machine with `make bench` on five other cores during most of its course, so its figures are not a clean measure. The run at 4f5f180 is the one that the design review quoted.

| part | third run (034fac0) | first run (0fbadf6) | second run (109b144) | run at e64eb98 | run at 841b93d | run at 8709053 | run at 4f5f180 |
|---|---|---|---|---|---|---|---|
| whole run | 3245 s | 3258 s | 3590 s | 2105 s | 2108 s | 3567 s | 3121 s |
| installation, extraction, fit and emit-lib (`make main`) | 1354 s | 1393 s | 1327 s | 914 s | 729 s | not marked | about 20 min |
| test suite (`make test`) | 336 s (pytest 328 s, 1110 tests) | 351 s (pytest 344 s, 1108 tests) | 398 s (pytest 391 s, 1108 tests) | 255 s (pytest 249 s, 1028 tests) | 336 s (pytest 328 s, 995 tests) | pytest 318 s (970 tests) | 209 s (835 tests) |
| kit medians (`make medians`) | 8 s | 13 s | 11 s | 8 s | 13 s | not marked | not marked |
| `signoff run` whole | 1540 s | 1493 s | 1845 s | 922 s | 1022 s | not marked | not marked |
| signoff: held-out and whole-chain rows | 1455 s (32 rows, the gate among them) | 1393 s (32 rows, the gate among them) | 1714 s (32 rows) | 858 s (29 rows) | 937 s (29 rows) | 1698 s (29 rows) | 1594 s (30 rows) |
| signoff: logic and arcs | 134 s and 64 s | 151 s and 161 s | 215 s and 180 s | 155 s and 164 s | 30 s and 32 s | 95 s and 95 s | 76 s and 47 s |
| signoff: faults | 84 s (six) | 98 s (six) | 130 s (six) | 62 s (six) | 84 s (six) | 99 s (five) | 91 s (five) |
| error histograms (`make histograms`) | 7 s | 8 s | 9 s | 6 s | 8 s | not marked | not marked |

signoff runs its checks side by side, so the times of its checks add up to more than the whole of `signoff run`.

## What changed between the runs at e64eb98 and 0fbadf6

- lpflow_inputisolatch_1 is back in the tt and ss libraries with refined check grids (commit 0fbadf6), so signoff's liberty, logic and arcs checks judge it there (liberty 56 items against 52, arcs 226 against 180), its sta whole-chain row runs at tt and ss, and the bench `checkgate_lpflow_inputisolatch_1` judges the quarter points of its written setup, hold and pulse-width tables at tt (2892 transients).
- The test suite gained the tests of the refinement and the gate (1108 tests against 1028), one quarter point of the gate on ngspice among them.

## What changed between the runs at 841b93d and e64eb98

- The lumped bench of every arc runs to the kit's max_capacitance and max_transition, with held-out points in the extension (commit e64eb98). The fit of `make main` grew from 729 s to 914 s, and the held-out rows of the sign-off run the same wider set of points.
- ss is signed, so the sta rows of the ten chain arcs run at ss too, and signoff's liberty, logic and arcs checks judge the ss library.

## What changed since the run at 4f5f180

- The latch is left out of the library of every corner, so signoff's liberty, logic and arcs checks no longer judge it and its sta row is not run (commit 611b353). Its held-out and chain-model rows still run.
- Each stage's side loads and the last stage's terminal loads are written as one scaled copy of the cell per group (commit fa5159d). In the full fit of the eight cells this cut the ngspice CPU of the chain decks from 3150 s to 1434 s and of the probes from 600 s to 101 s (`reports/bench.md`, runs 3 and 4). The sign-off's held-out and whole-chain rows went from 1698 s to 937 s between the two runs above.
- The sixth fault, `merged_loads_multiplier`, runs the second simulation of merged against repeated loads of inv_1 at tt.

## Where the time goes

In the run at 0fbadf6 the fit of `make main` (1393 s, 43 %) and the sign-off's held-out, whole-chain and gate rows (1393 s, 43 %) are the largest parts, then the test suite (351 s, 11 %). In the run at e64eb98 they were 914 s (43 %), 858 s (41 %) and 255 s (12 %). Within the rows, the held-out chains at fanouts 3, 5, 6 and 7 run every knot and midpoint, because the held-out rule of the design fixes those points. The test suite's `compare` run (sta on every chain of the three written libraries) is shared by every test of a session.

`make main` alone on a clean clone of 3b75ddc, on two cores of this machine (`taskset -c 0,1`, `/usr/bin/time -v`), took 1278 s of wall time and 2453 s of user CPU, 195 % of one core. Sampled every 10 s from `/proc/stat`, the two cores were idle for less than 0.3 s of each sample from 60 s to 1250 s; the first minute (installation, extraction and the writing of the probe decks) and the last 30 s (fits and emit-lib) run on fewer than two cores. So the fit leaves no core waiting, and its time is the ngspice work of the sample. The fit run again on its own cache, as the test suite's `fitted` fixture does, took 54 s of one core with 3b75ddc and 41 s with the commit after it (cProfile), which still reads and hashes every included file for each deck's cache key but scans a file for its own includes only when its bytes are new to the process, and parses the committed driver waveform once.
