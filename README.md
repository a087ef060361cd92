# Cacfol

Cacfol is a single-ended 80 MS/s track-and-hold front end on IHP SG13G2 for a
0.2 Vpp input near 37 MHz, placed ahead of a quantizer. A gate-body driven
flipped voltage follower (FVF) buffers the 50 ohm input. Its input device M1
is an sg13_lv_pmos in its own n-well with gate and well both on vin, so the
loop sees gm + gmb. The buffer drives a bootstrapped NMOS switch onto a 2 pF
cap_cmim hold capacitor. A cascode mirror biases the buffer from a reference
current, and an inverter-based clock generator turns the bench clock into
non-overlapping track and hold phases. The product has no logic and no trim.

Every block is drawn. The core (bias, buffer, switch and hold capacitor), the
bootstrap and the clock generator are leaf cells, each drawn by a Magic
script of its own, and the top cell places them and draws the lines between
them. Every whole-circuit figure comes from the extraction of the top cell.

```
 +============================ cacfol (drawn top cell) =============================+
 |                                                                                   |
 |  +------------------ cacfol_core (drawn) ---------------------------------+       |
 |  |                                                                        |       |
 |  |  iref ->[ bias ]--vbn,vcn--+                                           |       |
 |  |             | vcm          |                                           |       |
vin --50R-->[ fvf: M1 gate=well ]--vout--+--[ switch ]--vhold-----------------------> quantizer
 |  |                                    |       |gate  [ hold_cap 2 pF ]            |
 |  +------------------------------------|-------|---------------------------+       |
 |                                       |vin_sw |gate                               |
 |                              +--------v-------+--------+                          |
 |                              | cacfol_bootstrap (drawn) |                          |
 |                              +------------^-------------+                          |
 |                                           | phi_t phi_tb phi_h phi_hb             |
 |                              +------------+-------------+                          |
clk --------------------------->| cacfol_clockgen (drawn)  |                          |
 |                              +--------------------------+                          |
 +===================================================================================+
```

## 1 Results

The table gives the worst value of every row over its corners and seeds, from
the CI run of `.ci/run` on a clean clone of commit a065b47 (2026-12-25),
which ran `signoff run signoff/cacfol.toml` and `signoff run signoff/core.toml`.
Whole-circuit rows (sfdr, settle, trackbw, power) simulate the extracted
core with the bootstrap and clock generator as schematics ("extracted"
below). Block rows (loop, noise, bwratio, window) simulate the schematic of
the buffer and bias with the extracted capacitance of their ports as loads
("schematic"). Corners are tt, ss_hot, ss_cold, ff_cold and ff_hot; the
mismatch rows ran 8 fixed seeds at the corner named. The model_sfdr row
compares the Python model, fitted to the extracted core at each corner, with
the transistors at the same corner. `doc/datasheet.rst` gives every row at
every corner with its margin.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| SNDR of held samples, 0.2 Vpp at 36.875 MHz, 80 MS/s (function_tt) | at least 50 dB | 64.78 dB | tt | extracted | met |
| held samples reproduce the sine, every corner (function) | at least 40 dB | 62.24 dB | ss_hot | extracted | met |
| SFDR of held samples (sfdr) | at least 60 dB | 62.78 dB | ss_hot | extracted | met |
| SFDR of held samples, 8 seeds (sfdr_mismatch) | at least 60 dB | 63.42 dB | ss_cold, seed 8 | extracted | met |
| SFDR of held samples at ff, 85 C, 1.08 V (sfdr_low_supply, own row) | at least 60 dB | 62.07 dB | ff_hot at 1.08 V | extracted | met |
| SFDR of held samples, stretch | at least 66 dB | 62.78 dB | ss_hot | extracted | missed stretch |
| SNR, .noise and kT/C, an estimate (snr) | at least 57 dB | 58.00 dB | ff_hot | schematic | met |
| track-mode bandwidth into the hold capacitor (track_bw) | at least 250 MHz | 457.5 MHz | ss_hot | extracted | met |
| track-mode bandwidth of the core alone (core track_bw) | at least 250 MHz | 486.0 MHz | ss_hot | extracted | met |
| error after a 0.2 V step, end of track (settling) | at most 0.1 % | 0.063 % | ss_cold | extracted | met |
| settling, 8 seeds (settling_mismatch) | at most 0.1 % | 0.045 % | tt, seed 6 | extracted | met |
| loop phase margin in track (pm_track) | at least 55 deg | 64.36 deg | ff_hot | schematic | met |
| pm_track, 8 seeds (pm_track_mismatch) | at least 55 deg | 64.65 deg | tt, seed 4 | schematic | met |
| loop phase margin in hold (pm_hold) | at least 55 deg | 76.06 deg | ff_hot | schematic | met |
| bias reference loop phase margin (pm_bias, own row) | at least 55 deg | 64.67 deg | ff_hot | schematic | met |
| bandwidth, gate-body over source-tied (bw_ratio) | at least 1.15 | 1.232 | tt | schematic | met |
| bandwidth ratio, stretch | at least 1.4 | 1.232 | tt | schematic | missed stretch |
| supply power, clock running, 8 seeds (power) | at most 1.3 mW | 1.179 mW | tt, seed 2 | extracted | met |
| bootstrap drain-source voltage, supply ramp included (boot_vds, own row) | at most 1.5 V | 1.460 V | ff_cold | extracted | met |
| bootstrap gate-source or gate-drain voltage (boot_vgs, own row) | at most 1.65 V | 1.461 V | ff_cold | extracted | met |
| static HD2 of the buffer over +-0.1 V (buffer_static_hd2, own row) | at most -70 dBc | -62.45 dBc | ff_hot | schematic | missed, in `signoff/pending` |
| the same at ff, 85 C, 1.08 V (buffer_static_hd2_low_supply, own row) | at most -70 dBc | -56.89 dBc | ff_hot at 1.08 V | schematic | missed, in `signoff/pending` |
| model SFDR against transistor SFDR (model_sfdr) | at most 3 dB | 2.08 dB | ss_cold | extracted core, model | met |

The two rows at ff_hot and 1.08 V keep a crossing case of `make crossings`.
The drawn core is clean
in the PDK's DRC deck, matches its schematic in LVS, and is 151.0 by 144.8 um
(21,865 um2 from signoff). The project's LU.b and wide-metal spacing counts
are zero (`make rules`); signoff cannot measure them as rows, which stand in
`signoff/pending` with a reason that starts with 'tool:'. The three planted
faults are caught: M1's well tied to vout fails bw_ratio, the hold capacitor
built from one of its four units (schematic and layout alike) fails snr at
ff_hot with 55.28 dB, and the dropped p-tap ring around the switch fails DRC
on LU.b. Both configurations end in SIGNOFF OPEN, because the two static HD2
rows and the two 'tool:' rows stand in `signoff/pending`.

![Drawn core](doc/layout_core.png)

The drawn core, from `make layout-plot` (layout of commit c1d518e, unchanged
since).

![Spectrum of held samples at tt](doc/spectrum_tt.png)

The spectrum of 128 held samples at tt (`make sfdr` on commit a065b47,
extracted core): SFDR 65.20 dB, SNDR 64.78 dB, HD2 -65.20 dBc at 6.25 MHz,
HD3 -76.22 dBc.

## 2 Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The table lists
them with their ports.

| block | ports | content |
|---|---|---|
| cacfol | vdd vss vin vhold clk iref vcm | core, bootstrap and clock generator; the drawn top cell |
| cacfol_core | vdd vss vin vhold iref vcm vout gate | bias, buffer, switch, hold capacitor; drawn |
| cacfol_bias | vdd vss iref vbn vcn vcm vbn_drive | cascode mirror, vcm replica of M1; vbn_drive is the reference follower's output, joined to vbn in the core |
| cacfol_fvf | vdd vss vin vout x g2 vbn vcn | gate-body driven level-shifted FVF |
| cacfol_fvf_source_tied | vdd vss vin vout x g2 vbn vcn | the same buffer with M1's well on vout, for comparison only |
| cacfol_switch | d s g vss | sampling switch |
| cacfol_bootstrap | vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb | boost capacitor and gate drive; drawn |
| cacfol_hold_cap | top vss | 2 pF of cap_cmim, four units |
| cacfol_clockgen | vdd vss clk phi_t phi_tb phi_h phi_hb | non-overlapping phases; drawn |

The input is driven at the vcm level that the bias block gives. clk high is
track, and the switch opens on its falling edge. Held samples are read 0.5 ns
before each track phase begins. Each drawn cell has a Magic script of its
own under `layout/` that draws it from the PDK's device generators, and
`layout/cacfol.tcl` places the three leaf cells in the top cell.

## 3 Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic
and Netgen, Python 3 with numpy, matplotlib, pytest and klayout
(`requirements.txt`), GNU make and patch, and `signoff`, the sign-off command
of this machine (`signoff help`). `signoff run` ends in one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## 4 Commands

The main job runs the held-sample spectrum at the typical corner, prints SFDR
and SNDR, and writes the spectrum to `doc/spectrum_tt.png`. On a fresh clone
it first installs the Python packages of `requirements.txt`, draws every
cell and extracts it:

    make sfdr

The tests, as CI runs them (the Python packages, pytest on the measurement
and layout scripts, the pending list, the layout and its finger-merged
extraction, then `signoff run` on every configuration in `signoff/`, which
also counts the project's layout rules):

    make test

`.ci/run` installs what the tests use and runs `make test`. On a clean clone
of commit a065b47 with an empty HOME it took 23 min 34 s on 8 cores and
154.0 CPU-minutes (user 152.4 plus sys 1.6 of `time`), against a budget of
200 CPU-minutes, because a later machine may have only 2 cores. The model
bench, which also runs its own sfdr testbench, takes about 9 CPU-minutes a
corner of that.

Other targets are given in the following table.

| target | what it does |
|---|---|
| `make layout` | draws the core, the bootstrap, the clock generator and the top cell into `build/layout/` |
| `make extract` | extracts every drawn cell and merges its fingers into `build/layout/CELL.merged.spice` |
| `make rules` | counts LU.b and wide-metal spacing violations of the top cell, zero required (CI counts them as rows of `signoff/cacfol.toml`) |
| `make layout-plot` | writes `doc/layout_top.png` and `doc/layout_core.png` |
| `make crossings` | runs the crossing cases outside CI (about 32 CPU-minutes) |
| `make window` | the buffer's headroom window at ff_hot and ss_cold |
| `make review-runs` | sfdr over 8 seeds at ss_hot and at ff_hot with 1.08 V, settle over 8 seeds at ss_cold and ss_bcs_cold, sfdr at ff_wcs_hot with 1.32 and 1.08 V, noise at ss_bcs_hot and ff_hot_low, and held SFDR against the input level at ss_hot and ff_hot_low (`build/review/`, about 150 CPU-minutes) |
| `make model-spectrum CORNER=ss_hot` | fits the model at one corner and writes its 4096-sample spectrum (`doc/model_spectrum_ss_hot.png`) |
| `make datasheet-tables RUN_DIR=... RUN_NAME=...` | writes the datasheet's row tables and `doc/sfdr_corner.png` from a whole signoff run |
| `make iin-corners` | input and substrate current at three swing points, with vcm, the output level, vhold - vin and offset, at the five corners (`build/datasheet/iin.txt`) |
| `make boot-load` | what the drawn bootstrap draws from vout in track at the five corners, the value behind the block testbenches' 305 fF stand-in (`datasheet/bootload.toml`) |
| `make offset-seeds` | held offset, output level and vhold - vin over 30 fixed mismatch seeds at tt, with mean and sigma (`build/datasheet/offset.txt`, about 60 CPU-minutes) |
| `make sfdr-frequency` | held SFDR at tt for tones in bins 5, 15, 29, 45 and 59 of 128 (`build/datasheet/sfdr_frequency.txt`, `doc/sfdr_frequency.png`) |
| `make trackbw-plot` | track-mode response at tt (`doc/trackbw.png`) |
| `make spectrum-worst` | held spectrum at ss_hot (`doc/spectrum_ss_hot.png`) |
| `make datasheet-data` | the five datasheet targets above, one after another |
| `make clean` | removes `build/` |

One bench at one corner is run with
`signoff sim signoff/cacfol.toml BENCH --corner tt --samples 0`.

The datasheet targets are not run by CI, and none runs more than three
simulations at once. Their scripts are in `datasheet/`. Each run keeps its
command, output and exit status in a record `NAME.log` beside its output
folder, and a run that failed is listed as failed in its table. The spectra
use `datasheet/datasheet.toml`, which has no rows, so that one run is one
simulation. SFDR against corner is plotted from the `spec/values.csv` of a
signoff run with `python3 datasheet/sfdr_corner.py VALUES PNG`.

## 5 Documents

- `doc/datasheet.rst`: the datasheet, with every figure's run and source.
- `doc/model.rst`: the Python model of errors and noise, its fit and its limits.
- `doc/design_review.rst`: the reviews of the plan and of the first circuit, with the failing case, the fix and the bench that covers each finding.
- `doc/buffer_window.rst`: the buffer's headroom window and linearity.
- `doc/switch_bootstrap.rst`: switch, bootstrap and clock generator.
- `doc/layout.rst`: the drawn core, its checks and its extraction.
- `doc/crossings.rst`: the runs at the crossings of supply, temperature and passives.
- `doc/measurement.rst`: definitions of the measured figures and the testbench drive.
- `doc/design_failures.rst`: each design failure met, with its cause and fix.
