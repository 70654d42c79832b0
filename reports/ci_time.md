# CI time on two cores

One whole CI run took 3121 s of wall time (52 min 0 s, 96 min 37 s of user CPU) on a fresh clone of main at commit 4f5f180 with an empty HOME, restricted to two cores (`taskset -c 0,1`) of an 8-core machine. Its last line was SIGNOFF PASS. The run held the fit of the whole CI sample (inv_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_8 and lpflow_isobufsrc_4) from an empty cache at tt, ss and ff, with the other four cells of every corner, lpflow_inputisolatch_1 among them, read from their committed fits, emit-lib at all three corners, the test suite, the kit medians of all three corners (`make medians`), `signoff run` whole with its five faults, held-out rows of the eight cells at tt, ss and ff, chain-model rows of every chain arc at tt, ss and ff (eleven arcs) and sta rows of every chain arc at tt, and the error histograms (`make histograms`).

The run is inside the 60 minute limit of CI on this machine and past the 45 minute budget of the design (`project:ci:budget`). During its test and sign-off phases, other work of the project (unit tests, `iffy-effort compare` and `iffy-effort cause`) ran on four of the other six cores, so its later phases are not a clean measure.

Command:

    d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'

## What changed since the run at 1a3d63f

- The simulation pools start their costliest decks first (commit 4bdd6b6).
- A deck whose estimated cost exceeds its share of the pool (the pool's cost over its workers) runs as parts, its points dealt in turn, so that a pool of one deck keeps both cores busy (`benches.split_counts`, commit 4f5f180). The values of a split deck are those of the whole deck: `tests/test_benches.py::test_split_deck_gives_the_values_of_the_whole_one` compares them exactly, and the sign-off benches `chain_inv_1`, `chain_lpflow_clkinvkapwr_8`, `chain_lpflow_inputisolatch_1` and `heldout_lpflow_inputisolatch_1`, run with `signoff sim` at tt before and after the change, printed the same lines. Their wall times on two cores went from 8.9, 37.3, 43.8 and 69.2 s to 6.2, 20.7, 26.4 and 57.9 s; the first set ran beside two other such runs on the machine and the second beside one, so the ratio is an estimate. The pools of the fit are rarely split, because no deck there exceeds its share.
- The fit runs the probes of all corners in one pool, and then the lumped and chain decks of all corners in another, instead of one pair of pools per corner (commit 4f5f180). A rerun of the fit from a warm cache gave the same model.json at every corner.

## Shares of the run

The first row is taken from the times of the files that the run wrote, the others from the tools' own figures.

| part | this run (4f5f180) | run at 4bdd6b6 | run at 1a3d63f |
|---|---|---|---|
| whole run | 3121 s | 3275 s | 3764 s |
| installation, extraction and fit (`make main`) | about 20 min | about 26 min 30 s | about 27 min 0 s |
| test suite | 209 s (835 tests) | not read | 229 s (823 tests) |
| signoff: held-out and whole-chain rows (30 rows at up to three corners) | 1594 s | 1392 s | 1782 s |
| signoff: logic and arcs | 76 s and 47 s | 53 s and 52 s | 50 s and 48 s |
| signoff: faults (five) | 91 s | 83 s | 100 s |

The run at 4bdd6b6 was made in this session with other ngspice runs of the project on the other cores during its fit; the run at 1a3d63f was made in the session before, on a machine that ran the same fit about 20 % slower than the session before it.

## Where the time goes

The bare ngspice runs of the fit's decks of the CI sample, four at once on four free cores, took 765 s of CPU at tt, 991 s at ss and 701 s at ff (2458 s in all, so about 20.5 minutes on two cores at best). The costliest single decks are the probe of lpflow_isobufsrc_4 (69 s at tt, 91 s at ss), its fanout-8 chain decks (51 to 92 s) and the lumped deck of lpflow_clkinvkapwr_8 (54 to 64 s).

The sign-off's held-out rows are the larger part of its 1594 s. Run one by one with `signoff sim` on two cores each, three corners at once on the 8-core machine, the held-out benches took 372 s at tt, 459 s at ss and 414 s at ff, and the whole-chain benches 211 s, 291 s and 203 s, before the split of lone decks. The held-out bench of lpflow_isobufsrc_4 alone took 116 to 158 s a corner: its 18 decks held 220 s of ngspice CPU at tt, 185 s of it in the held-out chains of fanouts 3, 5, 6 and 7, which run every knot and midpoint (section 6.2 of the design fixes those points).
