# CI time on two cores

One whole CI run took 2105 s of wall time (35 min 5 s) on a fresh clone of main at commit e64eb98 with an empty HOME, restricted to two cores (`taskset -c 0,1`) of an 8-core machine. Its last line was SIGNOFF OPEN: the two items that failed, lpflow_inputisolatch_1 present in the tt and in the ss library, stand on `signoff/pending`, because the latch is left out of every library until its check grids are refined. The run held the fit of the whole CI sample (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4) from an empty cache at tt, ss and ff over the written domain out to the kit's max_capacitance and max_transition, with the other four cells of every corner read from their committed fits, emit-lib at all three corners, the test suite (1028 tests), the kit medians of all three corners (`make medians`), `signoff run` whole with its six faults, held-out rows of the eight cells at tt, ss and ff over the whole written domain, chain-model rows of every chain arc at tt, ss and ff (eleven arcs), sta rows of the ten chain arcs of the written tt and ss libraries, and the error histograms (`make histograms`). A full fit of the eight cells (`tools/bench.py run --jobs 5`, run 5 of `reports/bench.md`) ran on five other cores and a run of the latch's check grids on one more during the first 30 minutes of it, so the run shared the machine's memory and caches.

The run is inside the 45 minute budget of the design, with about 10 minutes to spare for the between-points gate of the latch. The run at 841b93d below, with the earlier domain, took 2108 s with no other simulation on the machine; a second run in the same way, on a fresh clone of commit 7bd3d09 (which changed only documents and `signoff/pending`), took 2163 s (36 min 3 s): `make main` 745 s, `make test` 338 s, `make medians` 9 s, `signoff run` 1063 s (held-out and whole-chain rows 974 s, faults 88 s) and `make histograms` 8 s, with the same last line.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

## Shares of the run

`.ci/run` prints the seconds since its start at every phase (`ci: PHASE at N s`) from commit 93b28b1 on. The signoff rows give the checks' own times. The run at 8709053, the last with repeated loads, has no phase marks, and it shared the machine with `make bench` on five other cores during most of its course, so its figures are not a clean measure. The run at 4f5f180 is the one that the design review quoted.

| part | this run (e64eb98) | run at 841b93d | run at 8709053 | run at 4f5f180 |
|---|---|---|---|---|
| whole run | 2105 s | 2108 s | 3567 s | 3121 s |
| installation, extraction, fit and emit-lib (`make main`) | 914 s | 729 s | not marked | about 20 min |
| test suite (`make test`) | 255 s (pytest 249 s, 1028 tests) | 336 s (pytest 328 s, 995 tests) | pytest 318 s (970 tests) | 209 s (835 tests) |
| kit medians (`make medians`) | 8 s | 13 s | not marked | not marked |
| `signoff run` whole | 922 s | 1022 s | not marked | not marked |
| signoff: held-out and whole-chain rows | 858 s (29 rows) | 937 s (29 rows) | 1698 s (29 rows) | 1594 s (30 rows) |
| signoff: logic and arcs | 155 s and 164 s | 30 s and 32 s | 95 s and 95 s | 76 s and 47 s |
| signoff: faults | 62 s (six) | 84 s (six) | 99 s (five) | 91 s (five) |
| error histograms (`make histograms`) | 6 s | 8 s | not marked | not marked |

signoff runs its checks side by side, so the times of its checks add up to more than the whole of `signoff run`.

## What changed between the runs at 841b93d and e64eb98

- The lumped bench of every arc runs to the kit's max_capacitance and max_transition, with held-out points in the extension (commit e64eb98). The fit of `make main` grew from 729 s to 914 s, and the held-out rows of the sign-off run the same wider set of points.
- ss is signed, so the sta rows of the ten chain arcs run at ss too, and signoff's liberty, logic and arcs checks judge the ss library.

## What changed since the run at 4f5f180

- The latch is left out of the library of every corner, so signoff's liberty, logic and arcs checks no longer judge it and its sta row is not run (commit 611b353). Its held-out and chain-model rows still run.
- Each stage's side loads and the last stage's terminal loads are written as one scaled copy of the cell per group (commit fa5159d). In the full fit of the eight cells this cut the ngspice CPU of the chain decks from 3150 s to 1434 s and of the probes from 600 s to 101 s (`reports/bench.md`, runs 3 and 4). The sign-off's held-out and whole-chain rows went from 1698 s to 937 s between the two runs above.
- The sixth fault, `merged_loads_multiplier`, runs the second simulation of merged against repeated loads of inv_1 at tt.

## Where the time goes

In the run at e64eb98 the fit of `make main` is the largest part (914 s, 43 %), then the sign-off's held-out and whole-chain rows (858 s, 41 %) and the test suite (255 s, 12 %). Within the rows, the held-out chains at fanouts 3, 5, 6 and 7 run every knot and midpoint, because the held-out rule of the design fixes those points. The test suite's `compare` run (sta on every chain of the three written libraries) is shared by every test of a session.
