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

RESULTS_TABLE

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
