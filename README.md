# Cacfol

Cacfol is a single-ended 80 MS/s track-and-hold front end on IHP SG13G2 for a
0.2 Vpp input near 37 MHz, placed ahead of a quantizer. A gate-body driven
flipped voltage follower (FVF) buffers the 50 ohm input. Its input device M1
is an sg13_lv_pmos in its own n-well with gate and well both on vin, so the
loop sees gm + gmb. The buffer drives a bootstrapped NMOS switch onto a 2 pF
cap_cmim hold capacitor. A cascode mirror biases the buffer from a reference
current, and an inverter-based clock generator turns the bench clock into
non-overlapping track and hold phases. The product has no logic and no trim.

```
            vcm (input level for the driver)
             ^
   iref ->[ bias ]--vbn,vcn-----------+
                                       |
   vin --50R-->[ fvf: M1 gate=well ]--vout-->[ switch + bootstrap ]--vhold--> quantizer
                                                ^        ^                |
   clk -->[ clockgen ]--phi_t, phi_h, inverses--+--------+             [ hold_cap 2 pF ]
```

## 1 Results

All figures come from one run, `signoff run -j 8 signoff/cacfol.toml` on
commit 1a0a980 (2026-12-25), on the schematic with estimated wire loads;
the core is not drawn yet, so nothing here is from an extracted layout or from
the model. Corners are tt, ss_hot, ss_cold, ff_cold and ff_hot; rows marked
with seeds also ran 8 mismatch samples at tt. The worst value is given with
where it fell.

| row | limit | worst | where | status |
|---|---|---|---|---|
| SNDR of held samples, 0.2 Vpp at 36.875 MHz, 80 MS/s (function_tt) | at least 50 dB | 64.88 dB | tt | met, schematic |
| held samples reproduce the sine, every corner (function) | at least 40 dB | 60.45 dB | ss_cold | met, schematic |
| SFDR of held samples (sfdr) | at least 60 dB | 61.12 dB | ss_cold | met, schematic |
| SFDR of held samples, stretch | at least 66 dB | 61.12 dB | ss_cold | missed stretch, schematic |
| SNR, .noise and kT/C (snr) | at least 57 dB | 57.36 dB | ff_hot | met, schematic |
| track-mode bandwidth into the hold capacitor (track_bw) | at least 250 MHz | 474.7 MHz | ss_hot | met, schematic |
| error after a 0.2 V step, end of track (settling) | at most 0.1 % | 0.033 % | tt, 8 seeds | met, schematic |
| loop phase margin in track (pm_track) | at least 55 deg | 60.09 deg | tt, 8 seeds | met, schematic |
| loop phase margin in hold (pm_hold) | at least 55 deg | 73.26 deg | ff_cold | met, schematic |
| bandwidth, gate-body over source-tied (bw_ratio) | at least 1.15 | 1.221 | tt | met, schematic |
| bandwidth ratio, stretch | at least 1.4 | 1.221 | tt | missed stretch, schematic |
| supply power, clock running (power) | at most 1.3 mW | 1.202 mW | tt, 8 seeds | met, schematic |
| bootstrap drain-source voltage, supply ramp included (boot_vds) | at most 1.5 V | 1.460 V | ff_cold | met, schematic |
| bootstrap gate-source or gate-drain voltage (boot_vgs) | at most 1.65 V | 1.458 V | ff_cold | met, schematic |
| static HD2 of the buffer over +-0.1 V (buffer_static_hd2) | at most -70 dBc | -62.37 dBc | ff_hot | missed, in `signoff/pending` |
| model SFDR against transistor SFDR (model_sfdr) | at most 3 dB | none | | not built, in `signoff/pending` |

The planted fault (M1's well tied to vout) is caught by the bw_ratio row.
That run ended in SIGNOFF FAIL only because `signoff/pending` still listed
the sfdr row, which the run met; the row has since been taken out. The layout,
the model and the datasheet are not built yet, and every open item stands in
`signoff/pending` with its reason.

![Spectrum of held samples at tt](doc/spectrum_tt.png)

The spectrum of 128 held samples at tt (`make sfdr` on commit 1a0a980,
schematic): SFDR 65.42 dB, SNDR 64.88 dB, HD2 -65.42 dBc at 6.25 MHz, HD3
-75.29 dBc.

## 2 Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The table lists
them with their ports.

| block | ports | content |
|---|---|---|
| cacfol | vdd vss vin vhold clk iref vcm | core and clock generator |
| cacfol_core | vdd vss vin vhold iref vcm phi_t phi_tb phi_h phi_hb | bias, buffer, switch, bootstrap, hold capacitor |
| cacfol_bias | vdd vss iref vbn vcn vcm | cascode mirror, vcm replica of M1 |
| cacfol_fvf | vdd vss vin vout x g2 vbn vcn | gate-body driven FVF |
| cacfol_fvf_source_tied | vdd vss vin vout x g2 vbn vcn | the same buffer with M1's well on vout, for comparison only |
| cacfol_switch | d s g vss | sampling switch |
| cacfol_bootstrap | vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb | boost capacitor and gate drive |
| cacfol_hold_cap | top vss | 2 pF of cap_cmim |
| cacfol_clockgen | vdd vss clk phi_t phi_tb phi_h phi_hb | non-overlapping phases |

The input is driven at the vcm level that the bias block gives. clk high is
track, and the switch opens on its falling edge. Held samples are read 0.5 ns
before each track phase begins.

## 3 Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy, matplotlib and pytest (`requirements.txt`), GNU make and
`signoff`, the sign-off command of this machine (`signoff help`). `signoff run`
ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

## 4 Commands

The main job runs the held-sample spectrum at the typical corner, prints SFDR
and SNDR, and writes the spectrum to `doc/spectrum_tt.png`:

    make sfdr

The tests, as CI runs them (pytest on the measurement code, the pending list,
then `signoff run` on every configuration in `signoff/`):

    make test

Other targets are `make window` (the buffer's headroom window at ff_hot and
ss_cold) and `make clean`. One bench at one corner is run with
`signoff sim signoff/cacfol.toml BENCH --corner tt --samples 0`.

## 5 Documents

- `doc/design_review.rst`: the review of the plan, with the failing case, the
  fix and the bench that covers each finding.
- `doc/buffer_window.rst`: the buffer's headroom window and linearity.
- `doc/switch_bootstrap.rst`: switch, bootstrap and clock generator.
- `doc/measurement.rst`: definitions of the measured figures.
- `doc/design_failures.rst`: each design failure met, with its cause and fix.
