Cacfol corner crossings
=======================

1 Crossings
-----------

The five locked corners of Cacfol pair slow transistors with slow passives
(wcs) at 1.08 V and fast transistors with fast passives (bcs) at 1.32 V. The
specification allows the supply from 1.08 to 1.32 V, the temperature from
-40 to 85 C and the passives apart from the transistors, and asks that the
shortest testbench of each block be run once at the crossings of these ranges
before the corners are closed. The crossings are defined in
``crossings/crossings.toml``, which includes no locked file and lies outside
``signoff/``, so CI never runs it.

The crossing corners are listed in the following table. The res, cap and hbt
corners are equal in every row.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 85 C
     - wcs

Each crossing runs the four testbenches of the following table. The sfdr
testbench runs at ff_hot_low, and at the locked ff_hot and ss_cold corners with an input
amplitude of 0.12 V in place of 0.1 V, which shows the margin of the buffer's
headroom window.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Blocks covered
     - Figures judged
     - Row
   * - loop
     - buffer and bias (phase margins, start-up)
     - pm_track_deg, pm_hold_deg
     - pm_track, pm_hold
   * - window
     - buffer headroom and static linearity
     - hd2_dbc
     - buffer_static_hd2
   * - trackbw
     - switch, bootstrap and clock generator in the whole circuit
     - bw_mhz
     - track_bw
   * - settle
     - whole circuit
     - error_pct
     - settling
   * - sfdr
     - whole circuit, at ff_hot_low and with 0.12 V
     - sfdr_db
     - sfdr

The configuration lists the same cells as the sign-off configuration, so
trackbw, settle and sfdr simulate the drawn core's finger-merged extracted
netlist with the bootstrap and clock generator as schematics. The loop and
window testbenches simulate the schematic of the buffer and bias with the
extracted capacitance of their ports as loads.

The row buffer_static_hd2 is judged at ff_hot only, where it is known to be
unmet and stands in ``signoff/pending``. Its -70 dBc is applied at the
crossings all the same, to show where the static HD2 of the buffer is worst.

2 Commands
----------

All runs are made by one target, with at most two simulations at once:

.. code-block:: sh

   make crossings

Each run is one testbench at one case, in its own output folder:

.. code-block:: sh

   signoff sim crossings/crossings.toml settle --corner ff_hot_low --samples 0 \
       --out build/crossings/runs/settle.ff_hot_low
   signoff sim crossings/crossings.toml sfdr --corner ss_cold --samples 0 --at amp=0.12 \
       --out build/crossings/runs/sfdr.ss_cold_amp

The printed figures, the command and the exit status of each run are kept in
``build/crossings/BENCH.CASE.txt``. A run that fails is kept with its message
and does not stop the target. ``crossings/table.py`` then collects the
records into ``build/crossings/table.rst``, and exits non-zero when a record
is missing, unfinished or unreadable.

``--at amp=0.12`` sets the deck's ``amp`` parameter, because signoff writes
its own definition after the deck's. The post script keeps
``--amplitude 0.1``, which enters only the printed gain, so that gain reads
1.2 times high in these two runs. SFDR and SNDR are ratios and are not
affected.

The 23 runs were made by ``make crossings`` on commit 29d7d0d, whose work
tree held uncommitted document changes only. They took 20 min 49 s on two
cores beside a CI run, and 32.3 CPU minutes.

3 Results
---------

The figures of every run are compared with their rows in the following table.
All 23 runs finished without error.

=======  ================  ============  ========  ================  =================  ======
bench    case              figure        value     limit             row                status
=======  ================  ============  ========  ================  =================  ======
loop     ff_hot_low        pm_track_deg  64.69     at least 55 deg   pm_track           met
loop     ff_hot_low        pm_hold_deg   76.13     at least 55 deg   pm_hold            met
window   ff_hot_low        hd2_dbc       -56.89    at most -70 dBc   buffer_static_hd2  missed
trackbw  ff_hot_low        bw_mhz        529.7     at least 250 MHz  track_bw           met
settle   ff_hot_low        error_pct     0.03437   at most 0.1 %     settling           met
loop     ss_bcs_cold       pm_track_deg  69.85     at least 55 deg   pm_track           met
loop     ss_bcs_cold       pm_hold_deg   80.64     at least 55 deg   pm_hold            met
window   ss_bcs_cold       hd2_dbc       -69.69    at most -70 dBc   buffer_static_hd2  missed
trackbw  ss_bcs_cold       bw_mhz        619.2     at least 250 MHz  track_bw           met
settle   ss_bcs_cold       error_pct     0.09823   at most 0.1 %     settling           met
loop     ss_bcs_hot        pm_track_deg  67.44     at least 55 deg   pm_track           met
loop     ss_bcs_hot        pm_hold_deg   78.56     at least 55 deg   pm_hold            met
window   ss_bcs_hot        hd2_dbc       -66.03    at most -70 dBc   buffer_static_hd2  missed
trackbw  ss_bcs_hot        bw_mhz        511       at least 250 MHz  track_bw           met
settle   ss_bcs_hot        error_pct     0.0605    at most 0.1 %     settling           met
loop     ff_wcs_cold       pm_track_deg  66.05     at least 55 deg   pm_track           met
loop     ff_wcs_cold       pm_hold_deg   78.12     at least 55 deg   pm_hold            met
window   ff_wcs_cold       hd2_dbc       -61.83    at most -70 dBc   buffer_static_hd2  missed
trackbw  ff_wcs_cold       bw_mhz        608.1     at least 250 MHz  track_bw           met
settle   ff_wcs_cold       error_pct     0.004595  at most 0.1 %     settling           met
loop     ff_wcs_hot        pm_track_deg  65.03     at least 55 deg   pm_track           met
loop     ff_wcs_hot        pm_hold_deg   77.45     at least 55 deg   pm_hold            met
window   ff_wcs_hot        hd2_dbc       -56.49    at most -70 dBc   buffer_static_hd2  missed
trackbw  ff_wcs_hot        bw_mhz        479.9     at least 250 MHz  track_bw           met
settle   ff_wcs_hot        error_pct     0.03225   at most 0.1 %     settling           met
sfdr     ff_hot_low        sfdr_db       62.07     at least 60 dB    sfdr               met
sfdr     ff_hot amp=0.12   sfdr_db       66.76     at least 60 dB    sfdr               met
sfdr     ss_cold amp=0.12  sfdr_db       62.33     at least 60 dB    sfdr               met
=======  ================  ============  ========  ================  =================  ======

4 Misses and kept cases
-----------------------

The static HD2 of the buffer misses -70 dBc at every crossing, as it does at
its own corner (-62.45 dBc at ff_hot, listed as unmet). It is worst where M1
has least drain-source voltage at the bottom of the swing: -56.89 dBc at
ff_hot_low and -56.49 dBc at ff_wcs_hot. The held SFDR at ff_hot_low is
62.07 dB, so the static miss does not reach the held samples at this
amplitude.

The supply crossing at ff_hot_low is kept as two rows of the project's own
configuration at ff_hot with ``at = {vdd = 1.08}``: sfdr_low_supply, which a
wider M2 had missed (58.7 dB, design failures, note 1.27) and which is now
met, and buffer_static_hd2_low_supply, which is listed as unmet. The
passives crossings stay with this make target.

Settling at ss_bcs_cold is 0.0982 % against at most 0.1 %, met with 2 % of
margin. The locked ss_cold corner gives 0.063 % with wcs passives, so the
fast passives make it worse at this corner, although they lower the hold
capacitance. The cause was not traced. This case has the least margin of any
settling figure run.

The first run of this target, on commit 0a1cdd7 with the schematic core and
the earlier sizes, gave 59.07 dB of held SFDR at ss_cold with 0.12 V. With
the sizes of design failures, notes 1.25 to 1.27, and the extracted core it
is 62.33 dB.

5 Seeds and crossings where margins are least
---------------------------------------------

The mismatch rows of the sign-off configuration run 8 fixed seeds at one
corner each, and the crossings above ran held SFDR at ff_hot_low only. The
cases with least margin were therefore run once more by one target, outside
CI, at most three simulations at once:

.. code-block:: sh

   make review-runs

It runs sfdr over 8 seeds at ss_hot and at ff_hot_low, settle over 8 seeds at
ss_cold and at ss_bcs_cold, sfdr at ff_wcs_hot and at the new crossing
ff_wcs_hot_low (ff, 1.08 V, 85 C, wcs), noise at ss_bcs_hot and at
ff_hot_low, and the sfdr testbench with the driver's level moved by -60 to
+60 mV from vcm at ss_hot and at ff_hot_low (the deck's ``offset``
parameter). Records and tables are kept in ``build/review``, and
``datasheet/cases.py`` lists every case of a run with its statistics. The runs
were made on commit da4d9c9, on the extracted core with the bootstrap and
clock generator as schematics and the testbenches at a 10 ps step. Every run
finished without error, and the results are given in the following table.

==========================  ===========  =======================  ===========  ======
Case                        Figure       Value                    Limit        Status
==========================  ===========  =======================  ===========  ======
sfdr, 8 seeds, ss_hot       sfdr_db      61.01 to 63.70 dB        at least 60  met
sfdr, 8 seeds, ff_hot_low   sfdr_db      59.47 to 64.50 dB        at least 60  missed
settle, 8 seeds, ss_cold    error_pct    0.0469 to 0.0858 %       at most 0.1  met
settle, 8 seeds,            error_pct    0.0809 to 0.1243 %       at most 0.1  missed
ss_bcs_cold
sfdr, ff_wcs_hot            sfdr_db      64.44 dB                 at least 60  met
sfdr, ff_wcs_hot_low        sfdr_db      48.02 dB                 at least 60  missed
noise, ss_bcs_hot           snr_est_db   58.31 dB                 at least 57  met
noise, ff_hot_low           snr_est_db   58.15 dB                 at least 57  met
==========================  ===========  =======================  ===========  ======

Three cases are missed, and each stands in ``signoff/pending`` with its
figure. At ff_hot_low one seed of eight (seed 2) gives 59.47 dB, with HD2 as
the largest spur, from M1's headroom at the bottom of the swing. At
ss_bcs_cold three seeds exceed 0.1 % (seeds 3, 4 and 6). The error is a tail
over about five periods after the step, traced on seed 3 to the bias nodes
vcn and vbn, which the step kicks and which recover over about 40 ns
(design failures, note 5.4). The 0.098 % of the nominal run at that crossing
is most likely the same tail, which was not traced on that run itself. At ff_wcs_hot_low the held SFDR is 48.02 dB, because
Vtop follows the rppd corner and the wcs resistors leave M1 0.156 V of
drain-source voltage at the bottom of the swing (design failures, note 5.8).
The held SFDR against the driver's level is given in the datasheet,
section 3.

