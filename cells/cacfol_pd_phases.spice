* ----------------------------------------------------------------------------
* cacfol_pd_phases.spice    slice phases and the bottom-plate phase
* ----------------------------------------------------------------------------

.subckt cacfol_pd_phases vdd vss clk phi_tp phi_tbp phi_hp phi_hbp phi_tn phi_tbn
+ phi_hn phi_hbn phi_b phi_bb

* ----------------------------------------------------------------------------
* Non-overlapping phases
* ----------------------------------------------------------------------------

xclk   vdd vss clk phi_t phi_tb phi_h phi_hb                  cacfol_clockgen

* ----------------------------------------------------------------------------
* Delayed phases
* ----------------------------------------------------------------------------

* tdb rises once vout has recovered from the kick of phi_t's fall
xtd1n td1 phi_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, sets the delay
xtd1p td1 phi_t vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ minimum, sets the delay
xtd2n td2 td1   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd2p td2 td1   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xtd3n td3 td2   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd3p td3 td2   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xtd4n td4 td3   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd4p td4 td3   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xtd5n td5 td4   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd5p td5 td4   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xtd6n td6 td5   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd6p td6 td5   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xtd7n tdb td6   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd7p tdb td6   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* hd rises a lead after phi_h
* Most of the lead is an RC section, whose delay grows less from ff_cold to
* ss_hot than an inverter chain's, which grows 2.5 times.
xhd1n hd1  phi_h vss vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ drives the RC, well below its R
xhd1p hd1  phi_h vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ drives the RC, well below its R
xhdr  hd1  hdrc  vss rppd w=1u l=19u                       $ 4.9 kohm
xhdc  hdrc vss   cap_cmim w=2.5u l=2.5u                    $ 9 fF, RC near 60 ps with the gates
xhd2n hd   hdrc  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ drives both slices' NANDs
xhd2p hd   hdrc  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ drives both slices' NANDs

* Clock term
* clkl is high from the fall of clk until its rise, which comes well before
* phi_h falls. It clears the return latch and keeps phi_b high across the
* hold-to-track edge, where tdb has not yet fallen.
xckn  clkl clk   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small load on the 50 ohm clock
xckp  clkl clk   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ small load on the 50 ohm clock

* ----------------------------------------------------------------------------
* Bottom-plate phase
* ----------------------------------------------------------------------------

* Return latch
* done is set once both slices' hold phases and phi_bb are high, so phi_b
* returns after both input switches have opened and never before it has
* fallen. The clock term clears it in track.
xds1n sdone  phi_hp ds1   vss sg13_lv_nmos w=3u   l=0.13u ng=1  $ NAND3, one input on each slice
xds2n ds1    phi_hn ds2   vss sg13_lv_nmos w=3u   l=0.13u ng=1  $ NAND3, one input on each slice
xds3n ds2    phi_bb vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1  $ NAND3, one input on each slice
xds1p sdone  phi_hp vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ NAND3 pull-up
xds2p sdone  phi_hn vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ NAND3 pull-up
xds3p sdone  phi_bb vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ NAND3 pull-up

xdl1n done   sdone  dl1   vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ cross-coupled NAND
xdl2n dl1    doneb  vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ cross-coupled NAND
xdl1p done   sdone  vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ cross-coupled NAND
xdl2p done   doneb  vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ cross-coupled NAND
xdl3n doneb  done   dl3   vss sg13_lv_nmos w=3u   l=0.13u ng=1  $ drives the window NAND
xdl4n dl3    clkl   vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1  $ drives the window NAND
xdl3p doneb  done   vdd   vdd sg13_lv_pmos w=3u   l=0.13u ng=1  $ drives the window NAND
xdl4p doneb  clkl   vdd   vdd sg13_lv_pmos w=3u   l=0.13u ng=1  $ drives the window NAND

* Window
* phi_b is low only while clkl, tdb and doneb are all high: from the delayed
* fall of phi_t until the latch is set.
xbw1n bw   clkl  bw1  vss sg13_lv_nmos w=3u l=0.13u ng=1   $ NAND3 pull-down stack
xbw2n bw1  tdb   bw2  vss sg13_lv_nmos w=3u l=0.13u ng=1   $ NAND3 pull-down stack
xbw3n bw2  doneb vss  vss sg13_lv_nmos w=3u l=0.13u ng=1   $ NAND3 pull-down stack
xbw1p bw   clkl  vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ NAND3 pull-up
xbw2p bw   tdb   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ NAND3 pull-up
xbw3p bw   doneb vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ NAND3 pull-up

xbb1n bwb  bw    vss vss sg13_lv_nmos w=6u  l=0.13u ng=2   $ fan-out 4 to the driver
xbb1p bwb  bw    vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2   $ fan-out 4 to the driver

* The fall of phi_b is the sampling instant, so the pull-down is twice the
* size that the rise needs.
xbb2n phi_b bwb  vss vss sg13_lv_nmos w=24u l=0.13u ng=6   $ 240 um of bottom switch gates
xbb2p phi_b bwb  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6   $ 240 um of bottom switch gates

* phi_bb follows phi_b, so the dummies take their charge after the switches
* have opened
xbb3n phi_bb phi_b vss vss sg13_lv_nmos w=6u  l=0.13u ng=2 $ 120 um of dummy gates
xbb3p phi_bb phi_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ 120 um of dummy gates

* ----------------------------------------------------------------------------
* Slice phase buffers
* ----------------------------------------------------------------------------

* Each slice drives one bootstrap. phi_h of a slice is phi_h gated with its
* own delayed copy, so it rises late and falls without delay.
xtp0n tbp     phi_t   vss vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ fan-out 4 to the driver
xtp0p tbp     phi_t   vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ fan-out 4 to the driver
xtp1n phi_tp  tbp     vss vss sg13_lv_nmos w=8u  l=0.13u ng=2   $ bootstrap's phi_t, about 0.2 pF
xtp1p phi_tp  tbp     vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   $ bootstrap's phi_t, about 0.2 pF
xtp2n phi_tbp phi_tp  vss vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ light load, one inverter input
xtp2p phi_tbp phi_tp  vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ light load, one inverter input

xhp1n hnp   phi_h  hnp1 vss sg13_lv_nmos w=4u  l=0.13u ng=1    $ NAND pull-down stack
xhp2n hnp1  hd     vss  vss sg13_lv_nmos w=4u  l=0.13u ng=1    $ NAND pull-down stack
xhp1p hnp   phi_h  vdd  vdd sg13_lv_pmos w=6u  l=0.13u ng=2    $ fast release, falls with phi_h
xhp2p hnp   hd     vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1    $ NAND pull-up
xhp3n phi_hp  hnp    vss vss sg13_lv_nmos w=10u l=0.13u ng=2   $ bottom plate and pull-down gates
xhp3p phi_hp  hnp    vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   $ bottom plate and pull-down gates
xhp4n phi_hbp phi_hp vss vss sg13_lv_nmos w=3u  l=0.13u ng=1   $ falls after phi_hp rises
xhp4p phi_hbp phi_hp vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=2   $ falls after phi_hp rises

xtn0n tbn     phi_t   vss vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ fan-out 4 to the driver
xtn0p tbn     phi_t   vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ fan-out 4 to the driver
xtn1n phi_tn  tbn     vss vss sg13_lv_nmos w=8u  l=0.13u ng=2   $ as xtp1n
xtn1p phi_tn  tbn     vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   $ as xtp1p
xtn2n phi_tbn phi_tn  vss vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ as xtp2n
xtn2p phi_tbn phi_tn  vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ as xtp2p

xhn1n hnn   phi_h  hnn1 vss sg13_lv_nmos w=4u  l=0.13u ng=1    $ as xhp1n
xhn2n hnn1  hd     vss  vss sg13_lv_nmos w=4u  l=0.13u ng=1    $ as xhp2n
xhn1p hnn   phi_h  vdd  vdd sg13_lv_pmos w=6u  l=0.13u ng=2    $ as xhp1p
xhn2p hnn   hd     vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1    $ as xhp2p
xhn3n phi_hn  hnn    vss vss sg13_lv_nmos w=10u l=0.13u ng=2   $ as xhp3n
xhn3p phi_hn  hnn    vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   $ as xhp3p
xhn4n phi_hbn phi_hn vss vss sg13_lv_nmos w=3u  l=0.13u ng=1   $ as xhp4n
xhn4p phi_hbn phi_hn vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=2   $ as xhp4p

.ends cacfol_pd_phases
