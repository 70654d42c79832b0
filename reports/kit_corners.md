# Kit corners against the legacy and combined device models

## 1. Bench

The kit's ss and ff Liberty tables lie wider apart than the corners of the combined device models that the characterisation uses. This bench measures, per arc and output edge, whether the legacy discrete models of the kit (`.lib` sections tt, ss and ff of the legacy ngspice model library, libs.tech/ngspice) explain that spread. It only reports, and no figure of a written library comes from the legacy models.

Every arc of the 7 combinational cells is simulated at one point, an input slew of 32 ps between the corner's slew thresholds and a load of 4 fF, on the C-only extraction of the kit's layout. The input edge has the driver waveform of the lumped bench, and the corner's thresholds, supplies and temperature come from the kit Liberty of that corner. Each corner runs once with the combined models and once with the legacy models, with the same decks apart from the `.lib` line.

Side pins are held at the sensitising state found from the cell's function: lpflow_inputiso1p_1 A-X (SLEEP=0), lpflow_inputiso1p_1 SLEEP-X (A=0), lpflow_inputiso0n_1 A-X (SLEEP_B=1), lpflow_inputiso0n_1 SLEEP_B-X (A=1), lpflow_isobufsrc_4 A-X (SLEEP=0), lpflow_isobufsrc_4 SLEEP-X (A=1). Every arc has exactly one such state.

The kit delay is the bilinear interpolation of the arc's cell_rise or cell_fall table in the kit Liberty of the corner, at the same slew and load. Every arc has exactly one timing group in the kit, with no when condition.

## 2. Cause rule

The legacy models are named as the cause for an arc, edge and corner pair only where the kit's ratio lies within 5 % of the legacy ratio and more than 5 % from the combined one (|kit/legacy - 1| <= 0.05 and |kit/combined - 1| > 0.05), the relative share of the held-out rule. Elsewhere the three ratios are given without a cause.

## 3. Corner ratios

The ratios of the delay at each corner to the delay at tt are listed below.

| cell | arc | edge | ss/tt kit | ss/tt legacy | ss/tt combined | ss cause | ff/tt kit | ff/tt legacy | ff/tt combined | ff cause |
|---|---|---|---:|---:|---:|---|---:|---:|---:|---|
| inv_1 | A-Y | rise | 1.41 | 1.52 | 1.32 | none | 0.78 | 0.77 | 0.88 | legacy models |
| inv_1 | A-Y | fall | 1.66 | 1.67 | 1.40 | legacy models | 0.68 | 0.67 | 0.74 | legacy models |
| lpflow_clkinvkapwr_2 | A-Y | rise | 1.40 | 1.44 | 1.29 | legacy models | 0.80 | 0.78 | 0.86 | legacy models |
| lpflow_clkinvkapwr_2 | A-Y | fall | 1.68 | 1.67 | 1.52 | legacy models | 0.69 | 0.68 | 0.71 | none |
| lpflow_clkinvkapwr_8 | A-Y | rise | 1.38 | 1.44 | 1.30 | legacy models | 0.80 | 0.77 | 0.83 | none |
| lpflow_clkinvkapwr_8 | A-Y | fall | 1.59 | 1.69 | 1.52 | none | 0.69 | 0.64 | 0.69 | none |
| lpflow_clkbufkapwr_2 | A-X | rise | 1.74 | 1.76 | 1.54 | legacy models | 0.69 | 0.68 | 0.75 | legacy models |
| lpflow_clkbufkapwr_2 | A-X | fall | 1.71 | 1.73 | 1.46 | legacy models | 0.70 | 0.70 | 0.81 | legacy models |
| lpflow_inputiso1p_1 | A-X | rise | 1.69 | 1.73 | 1.49 | legacy models | 0.70 | 0.69 | 0.79 | legacy models |
| lpflow_inputiso1p_1 | A-X | fall | 2.25 | 2.26 | 1.70 | legacy models | 0.61 | 0.60 | 0.68 | legacy models |
| lpflow_inputiso1p_1 | SLEEP-X | rise | 1.69 | 1.73 | 1.49 | legacy models | 0.70 | 0.69 | 0.79 | legacy models |
| lpflow_inputiso1p_1 | SLEEP-X | fall | 2.21 | 2.24 | 1.70 | legacy models | 0.61 | 0.60 | 0.68 | legacy models |
| lpflow_inputiso0n_1 | A-X | rise | 1.88 | 1.90 | 1.60 | legacy models | 0.66 | 0.64 | 0.75 | legacy models |
| lpflow_inputiso0n_1 | A-X | fall | 2.03 | 2.06 | 1.59 | legacy models | 0.66 | 0.66 | 0.72 | legacy models |
| lpflow_inputiso0n_1 | SLEEP_B-X | rise | 1.89 | 1.93 | 1.62 | legacy models | 0.66 | 0.65 | 0.74 | legacy models |
| lpflow_inputiso0n_1 | SLEEP_B-X | fall | 2.04 | 2.04 | 1.59 | legacy models | 0.66 | 0.66 | 0.72 | legacy models |
| lpflow_isobufsrc_4 | A-X | rise | 1.83 | 1.83 | 1.49 | legacy models | 0.67 | 0.67 | 0.75 | legacy models |
| lpflow_isobufsrc_4 | A-X | fall | 1.75 | 1.82 | 1.42 | legacy models | 0.68 | 0.67 | 0.83 | legacy models |
| lpflow_isobufsrc_4 | SLEEP-X | rise | 1.66 | 1.71 | 1.45 | legacy models | 0.71 | 0.70 | 0.80 | legacy models |
| lpflow_isobufsrc_4 | SLEEP-X | fall | 1.60 | 1.68 | 1.39 | legacy models | 0.69 | 0.64 | 0.72 | none |

The legacy models are named for 34 of 40 arc, edge and corner pairs.
No cause is named where both model sets lie within the bound of the kit's ratio: lpflow_clkinvkapwr_2 A-Y fall ff/tt, lpflow_clkinvkapwr_8 A-Y rise ff/tt.
No cause is named where neither model set lies within the bound of the kit's ratio: inv_1 A-Y rise ss/tt.
No cause is named where only the combined models lie within the bound of the kit's ratio: lpflow_clkinvkapwr_8 A-Y fall ss/tt, lpflow_clkinvkapwr_8 A-Y fall ff/tt, lpflow_isobufsrc_4 SLEEP-X fall ff/tt.

## 4. Delays

The delays behind the ratios are listed below, in ps.

| cell | arc | edge | tt kit | tt legacy | tt combined | ss kit | ss legacy | ss combined | ff kit | ff legacy | ff combined |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_1 | A-Y | rise | 50.2 | 61.9 | 66.0 | 70.9 | 94.3 | 87.2 | 39.4 | 47.6 | 58.2 |
| inv_1 | A-Y | fall | 34.7 | 33.4 | 36.4 | 57.7 | 55.9 | 50.8 | 23.7 | 22.3 | 26.8 |
| lpflow_clkinvkapwr_2 | A-Y | rise | 35.5 | 38.2 | 39.7 | 49.6 | 55.1 | 51.2 | 28.3 | 29.7 | 34.2 |
| lpflow_clkinvkapwr_2 | A-Y | fall | 37.7 | 37.4 | 38.6 | 63.3 | 62.4 | 58.5 | 26.2 | 25.4 | 27.6 |
| lpflow_clkinvkapwr_8 | A-Y | rise | 29.5 | 29.0 | 29.8 | 40.6 | 41.6 | 38.7 | 23.6 | 22.2 | 24.8 |
| lpflow_clkinvkapwr_8 | A-Y | fall | 28.9 | 27.4 | 28.1 | 45.9 | 46.2 | 42.7 | 19.9 | 17.5 | 19.4 |
| lpflow_clkbufkapwr_2 | A-X | rise | 91.1 | 88.8 | 91.7 | 158.2 | 156.5 | 141.5 | 62.8 | 60.6 | 69.0 |
| lpflow_clkbufkapwr_2 | A-X | fall | 96.2 | 101.7 | 106.2 | 164.4 | 175.7 | 154.5 | 67.7 | 71.5 | 86.1 |
| lpflow_inputiso1p_1 | A-X | rise | 91.0 | 92.6 | 98.5 | 153.8 | 160.5 | 146.8 | 64.1 | 63.7 | 78.2 |
| lpflow_inputiso1p_1 | A-X | fall | 205.8 | 215.3 | 234.8 | 462.4 | 486.4 | 399.7 | 124.8 | 129.5 | 159.8 |
| lpflow_inputiso1p_1 | SLEEP-X | rise | 92.8 | 96.5 | 102.4 | 157.3 | 167.2 | 153.0 | 65.3 | 66.6 | 81.0 |
| lpflow_inputiso1p_1 | SLEEP-X | fall | 223.8 | 232.4 | 252.5 | 494.9 | 521.4 | 430.3 | 136.7 | 140.0 | 171.4 |
| lpflow_inputiso0n_1 | A-X | rise | 114.1 | 114.1 | 122.4 | 214.1 | 217.1 | 195.4 | 74.8 | 73.5 | 92.2 |
| lpflow_inputiso0n_1 | A-X | fall | 132.7 | 133.0 | 144.8 | 269.1 | 273.5 | 230.1 | 87.8 | 87.5 | 104.1 |
| lpflow_inputiso0n_1 | SLEEP_B-X | rise | 119.5 | 117.6 | 125.9 | 226.1 | 226.5 | 204.4 | 78.3 | 76.4 | 93.6 |
| lpflow_inputiso0n_1 | SLEEP_B-X | fall | 150.7 | 148.5 | 162.3 | 307.3 | 303.2 | 257.2 | 99.9 | 98.3 | 116.7 |
| lpflow_isobufsrc_4 | A-X | rise | 117.2 | 106.7 | 115.2 | 214.7 | 195.6 | 171.5 | 78.8 | 71.4 | 86.1 |
| lpflow_isobufsrc_4 | A-X | fall | 114.6 | 132.4 | 141.4 | 201.0 | 240.6 | 201.3 | 78.4 | 88.3 | 116.9 |
| lpflow_isobufsrc_4 | SLEEP-X | rise | 90.4 | 82.4 | 87.0 | 150.2 | 140.5 | 126.0 | 64.3 | 57.8 | 69.8 |
| lpflow_isobufsrc_4 | SLEEP-X | fall | 27.6 | 27.3 | 29.3 | 44.2 | 45.8 | 40.9 | 19.1 | 17.6 | 21.0 |

## 5. Run

Every figure above was made by `iffy-effort cause --corners tt,ss,ff --jobs 6`, run in the root of the tree of the commit that adds this report. Its decks are under build/cause/<models>/<corner>/<cell>/<arc>/deck.sp.
