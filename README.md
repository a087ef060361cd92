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
the CI run of `.ci/run` on a clean clone of commit 4efafe5 (2026-12-26), which
ran `signoff run` on `signoff/cacfol.toml` and on the four drawn blocks'
configurations. The CI runs on commits d86a2b0 and 3a4ad5a gave the same values.
Whole-circuit rows (function, sfdr, settle, trackbw, power, feedthrough,
device voltages, model) simulate the finger-merged extraction of the drawn top
cell ("layout" below). Block rows (loop, noise, bwratio, window) simulate the
schematic of the buffer and bias with the extracted capacitance of their ports
and the bootstrap's measured load as loads ("schematic"). Each drawn block's
own rows simulate that block's extraction ("layout"). Corners are tt, ss_hot,
ss_cold, ff_cold and ff_hot; the mismatch rows ran 8 fixed seeds at the corner
named. The model_sfdr row compares the Python model, fitted to the extracted
top cell at each corner, with the transistors at the same corner.
`doc/datasheet.rst` gives every row at every corner with its margin.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| SNDR of held samples, 0.2 Vpp at 36.875 MHz, 80 MS/s (function_tt) | at least 50 dB | 65.00 dB | tt | layout | met |
| held samples reproduce the sine, every corner (function) | at least 40 dB | 60.89 dB | ss_hot | layout | met |
| SFDR of held samples (sfdr) | at least 60 dB | 61.48 dB | ss_hot | layout | met |
| SFDR of held samples, 8 seeds (sfdr_mismatch) | at least 60 dB | 62.70 dB | ss_cold, seed 7 | layout | met |
| SFDR of held samples at ff, 85 C, 1.08 V (sfdr_low_supply, own row) | at least 60 dB | 62.02 dB | ff_hot at 1.08 V | layout | met |
| SFDR of held samples, stretch | at least 66 dB | 61.48 dB | ss_hot | layout | missed stretch |
| SNR, .noise and kT/C, an estimate (snr) | at least 57 dB | 58.16 dB | ff_hot | schematic | met |
| track-mode bandwidth into the hold capacitor (track_bw) | at least 250 MHz | 453.0 MHz | ss_hot | layout | met |
| track-mode bandwidth of the drawn core alone (core track_bw) | at least 250 MHz | 462.8 MHz | ss_hot | layout (core) | met |
| error after a 0.2 V step, end of track (settling) | at most 0.1 % | 0.0757 % | ss_hot | layout | met |
| settling, 8 seeds (settling_mismatch) | at most 0.1 % | 0.0390 % | tt, seed 4 | layout | met |
| hold-mode feedthrough (hold_feedthrough, own row) | at most 1 % | 0.515 % | ff_hot | layout | met |
| loop phase margin in track (pm_track) | at least 55 deg | 62.94 deg | ff_hot | schematic | met |
| pm_track, 8 seeds (pm_track_mismatch) | at least 55 deg | 63.18 deg | tt, seed 4 | schematic | met |
| loop phase margin in hold (pm_hold) | at least 55 deg | 76.06 deg | ff_hot | schematic | met |
| bias reference loop phase margin (pm_bias, own row) | at least 55 deg | 64.67 deg | ff_hot | schematic | met |
| bandwidth, gate-body over source-tied (bw_ratio) | at least 1.15 | 1.224 | tt | schematic | met |
| bandwidth ratio, stretch | at least 1.4 | 1.224 | tt | schematic | missed stretch |
| supply power, clock running, 8 seeds (power) | at most 1.3 mW | 1.211 mW | tt, seed 5 | layout | met |
| bootstrap and switch drain-source voltage, supply ramp included (boot_vds, own row) | at most 1.5 V | 1.455 V | ff_cold | layout | met |
| bootstrap and switch gate-source or gate-drain voltage (boot_vgs, own row) | at most 1.65 V | 1.454 V | ff_cold | layout | met |
| static HD2 of the buffer over +-0.1 V (buffer_static_hd2, own row) | at most -70 dBc | -62.45 dBc | ff_hot | schematic | missed, in `signoff/pending` |
| the same at ff, 85 C, 1.08 V (buffer_static_hd2_low_supply, own row) | at most -70 dBc | -56.89 dBc | ff_hot at 1.08 V | schematic | missed, in `signoff/pending` |
| model SFDR against transistor SFDR (model_sfdr) | at most 3 dB | 2.18 dB | ss_cold | layout, model | met |
| bootstrap gate level k = V(gate) / (vdd + V(vin_sw)) (boot_k, bootstrap's own row) | at least 0.9 | 0.913 | ff_hot | layout (bootstrap) | met |
| clock generator gap, track phase off to hold phase on (gap_track_hold, own row) | at least 150 ps | 168.4 ps | ff_cold | layout (clock generator) | met |
| clock generator gap, hold phase off to track phase on (gap_hold_track, own row) | at least 90 ps | 111.5 ps | ff_cold | layout (clock generator) | met |
| supply power of the drawn top cell (top_power, own row) | at most 1.3 mW | 1.188 mW | tt | layout (top cell) | met |
| LU.b and wide-metal spacing counts of the top cell (12 rule rows, own rows) | 0 each | 0 | every row | layout | met |

The two rows at ff_hot and 1.08 V keep a crossing case of `make crossings`.
Every drawn cell (core, bootstrap, clock generator and top cell) is clean in
the PDK's DRC deck and matches its schematic in LVS. The top cell is 294.9 by
144.8 um, 42,696 um2 from signoff. The four planted faults are caught: M1's
well tied to vout fails bw_ratio, the hold capacitor built from one of its
four units (schematic and layout alike) fails snr, the bootstrap's gate
pull-down tied to vss (schematic and layout alike) fails hold_feedthrough,
and the dropped p-tap ring around the switch fails DRC on LU.b. The models
configuration ends in SIGNOFF OPEN, because the two static HD2 rows stand in
`signoff/pending`; the four drawn blocks' configurations end in SIGNOFF PASS.
The runs outside CI left four misses, also listed in `signoff/pending`: held
SFDR over 8 seeds at ff, 85 C and 1.08 V (59.47 dB on one seed), settling
over 8 seeds at ss with bcs passives and -40 C (0.1243 %), held SFDR at ff,
85 C and 1.08 V with wcs passives (48.02 dB), and the core's track bandwidth
3.33 % above the whole circuit's at ff_hot, against the 3 % asked.

![Drawn top level](doc/layout_top.png)

The drawn top cell, from `make layout-plot` (layout of commit 4efafe5): the
core on the left, the bootstrap and the clock generator on the right.

![Spectrum of held samples at tt](doc/spectrum_tt.png)

The spectrum of 128 held samples at tt (`make sfdr` on a fresh clone of
commit 4efafe5, extracted layout): SFDR 65.62 dB, SNDR 65.00 dB, HD2
-65.62 dBc at 6.25 MHz, HD3 -75.61 dBc.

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

`.ci/run` installs what the tests use and runs `make test`. The budget is
200 CPU-minutes (user plus sys of `time`), because a later machine may have
only 2 cores. CI is over that budget, and the overrun stands in
`signoff/pending` (ci_time_budget). On a clean clone of commit 3a4ad5a with
an empty HOME (2026-12-27) it took 48 min 23 s on 8 cores and 341.1
CPU-minutes (user 338.1 plus sys 3.0). On the same machine the clean clone of
the commit before, 30a93a8, exited 2 after 52 min 34 s, because signoff
stopped eight of the nine pd_sfdr runs at its default time-out of 30
minutes; commit 3a4ad5a gives that testbench 60 minutes. One pd_sfdr run
took about 14 CPU-minutes there (five at tt side by side took 71.8, user plus sys), against
7 to 8.4 on the machines before, where the same tree took 236.3
CPU-minutes and 33 min 26 s (commit 7b3af24) and 184.6 CPU-minutes and
26 min 27 s (commit d86a2b0), with the same figures. The single-ended
configurations alone took 88.9 CPU-minutes on commit 4efafe5. The two models
configurations run beside each other and take most of the time.

Other targets are given in the following table.

| target | what it does |
|---|---|
| `make layout` | draws the core, the bootstrap, the clock generator and the top cell into `build/layout/` |
| `make extract` | extracts every drawn cell and merges its fingers into `build/layout/CELL.merged.spice` |
| `make rules` | counts LU.b and wide-metal spacing violations of the top cell, zero required (CI counts them as rows of `signoff/cacfol.toml`) |
| `make layout-plot` | writes `doc/layout_top.png` and `doc/layout_core.png` |
| `make crossings` | runs the crossing cases outside CI (about 32 CPU-minutes) |
| `make pd-crossings` | runs the pseudo-differential version's crossing cases outside CI, at most three at once (`build/pd_crossings/table.rst`) |
| `make window` | the buffer's headroom window at ff_hot and ss_cold |
| `make review-runs` | sfdr over 8 seeds at ss_hot and at ff_hot with 1.08 V, settle over 8 seeds at ss_cold and ss_bcs_cold, sfdr at ff_wcs_hot with 1.32 and 1.08 V, noise at ss_bcs_hot and ff_hot_low, and held SFDR against the input level at ss_hot and ff_hot_low (`build/review/`, about 150 CPU-minutes) |
| `make model-spectrum CORNER=ss_hot` | fits the model at one corner and writes its 4096-sample spectrum (`doc/model_spectrum_ss_hot.png`) |
| `make datasheet-tables RUN_DIR=... RUN_NAME=...` | writes the datasheet's row tables, `doc/sfdr_corner.png` and `doc/pd_spectrum_ss_hot.png` from a whole signoff run |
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

## 5 Pseudo-differential version

cacfol_pd is two slices of the circuit above on one bias block and one phase
generator, for a quantizer that reads vholdp - vholdn. Each input swings
0.2 Vpp about vcm in antiphase (0.4 Vpp differential). Each slice samples on
the bottom plate of its own hold capacitor: a bottom-plate switch returns the
capacitor's second plate to vss, and its opening, which does not depend on
the signal, is the sampling instant. The input switch opens a lead later.
The version is built on schematic blocks; its core is not drawn yet.

```
                   +------------------ cacfol_pd_core ---------------------------+
                   |                                                             |
vinp --50R-->[ fvf p ]--voutp--[ switch p ]--vholdp--+------------------------------> quantizer
                   |     ^           |gatep   [ hold_cap p ]                     |
                   |     |           |               botp--[ bottom switch p ]   |
iref -->[ bias, shared ]-vbn,vcn     |                          | phi_b phi_bb   |
                   |     |           |               botn--[ bottom switch n ]   |
                   |     v           |gaten   [ hold_cap n ]                     |
vinn --50R-->[ fvf n ]--voutn--[ switch n ]--vholdn--+------------------------------> quantizer
                   +-----|-----------|------------------------|------------------+
                         |           |                        |
              [ bootstrap p ]  [ bootstrap n ]                |
                  ^ phi_tp..phi_hbp  ^ phi_tn..phi_hbn        |
                  +---------+--------+------------------------+
clk -------------->[ cacfol_pd_phases: clock generator, slice buffers, phi_b path ]
```

The table gives the worst value of every row of `signoff/cacfol_pd.toml`
over its corners and seeds, from the CI run of `.ci/run` on a clean clone of
commit d86a2b0 (2026-12-26). Every figure comes from the schematic.
`doc/datasheet.rst`, section 10, gives every row at every corner.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| SNDR of differential held samples, tt (pd_function_tt) | at least 50 dB | 73.84 dB | tt | schematic | met |
| SFDR of differential held samples, 0.4 Vpp differential (pd_sfdr) | at least 60 dB | 70.31 dB | ss_hot | schematic | met |
| pd_sfdr over 4 fixed seeds (pd_sfdr_mismatch) | at least 60 dB | 68.95 dB | ss_hot, seed 4 | schematic | met |
| the same, stretch (pd_sfdr_stretch) | at least 72 dB | 70.31 dB | ss_hot | schematic | missed stretch |
| SNR estimate, .noise and kT/C (pd_snr) | at least 57 dB | 59.15 dB | ff_hot | schematic | met |
| SNR estimate, stretch (pd_snr_stretch) | at least 60 dB | 59.15 dB | ff_hot | schematic | missed stretch |
| error after 0.2 V antiphase steps, end of track (pd_settling) | at most 0.1 % | 0.0218 % | ff_cold | schematic | met |
| supply power, clock running (pd_power) | at most 2.6 mW | 2.346 mW | tt | schematic | met |
| hold-mode feedthrough (pd_hold_feedthrough) | at most 1 % | 0.00006 % | ff_hot | schematic | met |
| bootstrap and switch drain-source voltage (pd_boot_vds) | at most 1.5 V | 1.476 V | ff_cold | schematic | met |
| bootstrap and switch gate voltage (pd_boot_vgs) | at most 1.65 V | 1.472 V | ff_cold | schematic | met |
| bias reference loop phase margin (pd_pm_bias) | at least 55 deg | 84.31 deg | ff_hot | schematic | met |
| FVF loop phase margin in track (pd_pm_track) | at least 55 deg | 62.38 deg | ff_hot | schematic | met |
| FVF loop phase margin in hold (pd_pm_hold) | at least 55 deg | 73.48 deg | ff_hot | schematic | met |
| bottom switch ahead of the input switch (bp_lead) | at least 50 ps | 95.77 ps | ff_hot | schematic | met |
| bottom switch closing after the input switch (bp_return) | at least 50 ps | 230.0 ps | ff_cold | schematic | met |
| slice gap, track phase off to hold phase on (pd_gap_track_hold) | at least 150 ps | 282.2 ps | ff_cold | schematic | met |
| slice gap, hold phase off to track phase on (pd_gap_hold_track) | at least 90 ps | 94.33 ps | ff_cold | schematic | met |

The configuration ends in SIGNOFF PASS. Its planted fault, the bottom-plate
phase taken from the slice's hold phase in place of the delayed track phase,
fails bp_lead at every corner. The design target of 70 dB of held SFDR is
missed on two of the four seeds and at three crossings of `make
pd-crossings` (67.30 to 68.44 dB), and stands in `signoff/pending`. The
single-ended figures of that CI run equal those of the run on commit
4efafe5. A clock started on a circuit already powered, run once outside
CI from the operating point, takes each bootstrap's charge pump to 1.714 V
at ff_hot, above the 1.65 V of pd_boot_vgs; no row covers that start yet
(design review, finding 28, and `signoff/pending`).

## 6 Documents

- `doc/datasheet.rst`: the datasheet, with every figure's run and source.
- `doc/model.rst`: the Python model of errors and noise, its fit and its limits.
- `doc/design_review.rst`: the reviews of the plan and of the first circuit, with the failing case, the fix and the bench that covers each finding.
- `doc/buffer_window.rst`: the buffer's headroom window and linearity.
- `doc/switch_bootstrap.rst`: switch, bootstrap and clock generator.
- `doc/layout.rst`: the drawn core, its checks and its extraction.
- `doc/crossings.rst`: the runs at the crossings of supply, temperature and passives.
- `doc/measurement.rst`: definitions of the measured figures and the testbench drive.
- `doc/design_failures.rst`: each design failure met, with its cause and fix.
- `doc/pseudo_differential.rst`: the pseudo-differential version, its phases and shared blocks.
