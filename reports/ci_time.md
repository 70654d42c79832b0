# CI time on two cores

One whole CI run took 2108 s of wall time (35 min 8 s) on a fresh clone of main at commit 841b93d with an empty HOME, restricted to two cores (`taskset -c 0,1`) of an 8-core machine. Its last line was SIGNOFF OPEN: the one item that failed, lpflow_inputisolatch_1 present in the tt library, stands on `signoff/pending`, because the latch is left out of every library until its check grids are refined. The run held the fit of the whole CI sample (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4) from an empty cache at tt, ss and ff, with the other four cells of every corner read from their committed fits, emit-lib at all three corners, the test suite (995 tests), the kit medians of all three corners (`make medians`), `signoff run` whole with its six faults, held-out rows of the eight cells at tt, ss and ff, chain-model rows of every chain arc at tt, ss and ff (eleven arcs), sta rows of the ten chain arcs of the written tt library, and the error histograms (`make histograms`). Every chain, probe, held-out and whole-chain deck of the run wrote its side and terminal loads as merged groups.

The run is inside the 45 minute budget of the design. No other simulation ran on the machine during it. A second run in the same way, on a fresh clone of commit 7bd3d09 (which changed only documents and `signoff/pending`), took 2163 s (36 min 3 s): `make main` 745 s, `make test` 338 s, `make medians` 9 s, `signoff run` 1063 s (held-out and whole-chain rows 974 s, faults 88 s) and `make histograms` 8 s, with the same last line.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

## Shares of the run

`.ci/run` prints the seconds since its start at every phase (`ci: PHASE at N s`) from commit 93b28b1 on. The signoff rows give the checks' own times. The run at 8709053, the last with repeated loads, has no phase marks, and it shared the machine with `make bench` on five other cores during most of its course, so its figures are not a clean measure. The run at 4f5f180 is the one that the design review quoted.

| part | this run (841b93d) | run at 8709053 | run at 4f5f180 |
|---|---|---|---|
| whole run | 2108 s | 3567 s | 3121 s |
| installation, extraction, fit and emit-lib (`make main`) | 729 s | not marked | about 20 min |
| test suite (`make test`) | 336 s (pytest 328 s, 995 tests) | pytest 318 s (970 tests) | 209 s (835 tests) |
| kit medians (`make medians`) | 13 s | not marked | not marked |
| `signoff run` whole | 1022 s | not marked | not marked |
| signoff: held-out and whole-chain rows | 937 s (29 rows) | 1698 s (29 rows) | 1594 s (30 rows) |
| signoff: logic and arcs | 30 s and 32 s | 95 s and 95 s | 76 s and 47 s |
| signoff: faults | 84 s (six) | 99 s (five) | 91 s (five) |
| error histograms (`make histograms`) | 8 s | not marked | not marked |

## What changed since the run at 4f5f180

- The latch is left out of the library of every corner, so signoff's liberty, logic and arcs checks no longer judge it and its sta row is not run (commit 611b353). Its held-out and chain-model rows still run.
- Each stage's side loads and the last stage's terminal loads are written as one scaled copy of the cell per group (commit fa5159d). In the full fit of the eight cells this cut the ngspice CPU of the chain decks from 3150 s to 1434 s and of the probes from 600 s to 101 s (`reports/bench.md`, runs 3 and 4). The sign-off's held-out and whole-chain rows went from 1698 s to 937 s between the two runs above.
- The sixth fault, `merged_loads_multiplier`, runs the second simulation of merged against repeated loads of inv_1 at tt.

## Where the time goes

The sign-off's held-out and whole-chain rows are the largest part of the run (937 s, 44 %), then the fit of `make main` (729 s, 35 %) and the test suite (336 s, 16 %). Within the rows, the held-out chains at fanouts 3, 5, 6 and 7 run every knot and midpoint, because the held-out rule of the design fixes those points. The test suite's `compare` run (sta on every chain of the three written libraries) is shared by every test of a session.
