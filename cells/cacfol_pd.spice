* ----------------------------------------------------------------------------
* cacfol_pd.spice    pseudo-differential track-and-hold top level
* ----------------------------------------------------------------------------

.subckt cacfol_pd vdd vss vinp vinn vholdp vholdn clk iref vcm

* each slice has its own final phase buffers
xphase  vdd vss clk phi_tp phi_tbp phi_hp phi_hbp phi_tn phi_tbn phi_hn phi_hbn
+       phi_b phi_bb                                                cacfol_pd_phases
xcore   vdd vss vinp vinn vholdp vholdn iref vcm voutp voutn gatep gaten
+       phi_b phi_bb                                                cacfol_pd_core
xbootp  vdd vss voutp gatep phi_tp phi_tbp phi_hp phi_hbp           cacfol_bootstrap
xbootn  vdd vss voutn gaten phi_tn phi_tbn phi_hn phi_hbn           cacfol_bootstrap

.ends cacfol_pd
