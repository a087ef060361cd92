* ----------------------------------------------------------------------------
* cacfol_fvf_source_tied.spice    source-tied buffer for comparison only
* ----------------------------------------------------------------------------

.subckt cacfol_fvf_source_tied vdd vss vin vout x g2 vbn vcn

* ----------------------------------------------------------------------------
* Follower and shunt device
* ----------------------------------------------------------------------------

* M1 has its well on vout, so the loop sees gm alone. Every size matches
* cacfol_fvf for an equal comparison.
xm1   d1    vin  vout  vout  sg13_lv_pmos w=600u  l=0.5u  ng=104  $ G near 11 mS at 650 uA, weak inversion
xm2   vout  g2   vdd   vdd   sg13_lv_pmos w=72u   l=0.13u ng=12   $ low overdrive, so x dips less at track start

* ----------------------------------------------------------------------------
* Level shifter
* ----------------------------------------------------------------------------

* x sits above d1 by Ils * Rls, so M1 keeps its drain-source voltage while M2
* keeps Vtop. Ils is copied from a replica of M2 loaded by Rrep, so the shift
* follows V(g2) and shrinks at 1.08 V, where the sink needs room.
xmrep rep   rep  srep  vdd   sg13_lv_pmos w=2.2u  l=0.13u ng=2    $ M2's gate-source voltage, about 40 uA
* source resistors are unit segments, one for each finger of xmrep and xmls
xrsrep1 vdd srep vss  rppd  w=1u   l=22u                          $ 2.9 kohm unit
xrsrep2 vdd srep vss  rppd  w=1u   l=22u
xrrep rep   vss  vss   rppd  w=1u   l=46u                          $ 12 kohm
xcrep rep   vdd  cap_cmim w=26u l=26u                              $ filters the replica noise
xmls  x     rep  sls   vdd   sg13_lv_pmos w=7.7u  l=0.13u ng=7    $ 7 fingers against the replica's 2
* seven units in parallel, 0.8 kohm, degenerate xmls for noise
xrsls1 vdd  sls  vss   rppd  w=1u   l=22u
xrsls2 vdd  sls  vss   rppd  w=1u   l=22u
xrsls3 vdd  sls  vss   rppd  w=1u   l=22u
xrsls4 vdd  sls  vss   rppd  w=1u   l=22u
xrsls5 vdd  sls  vss   rppd  w=1u   l=22u
xrsls6 vdd  sls  vss   rppd  w=1u   l=22u
xrsls7 vdd  sls  vss   rppd  w=1u   l=22u
xrls  x     d1   vss   rppd  w=2u   l=16u                          $ 2.1 kohm

* Shifter bypass. Without it the shifter's current noise times Rls, and Rls
* itself, sit in series with M2's gate and reach vout near the loop's unity
* gain. It also removes the pole of Rls with M2's gate.
xcls  x     d1   cap_cmim w=50u l=50u                              $ 3.7 pF, corner near 20 MHz

* ----------------------------------------------------------------------------
* Cascoded sink
* ----------------------------------------------------------------------------

* 15 units of the bias reference carry Ib and the shifter current
xmc   d1    vcn  tail  vss   sg13_lv_nmos w=300u  l=0.5u  ng=60
xmb   tail  vbn  vss   vss   sg13_lv_nmos w=300u  l=0.5u  ng=60

* ----------------------------------------------------------------------------
* Compensation and bypass
* ----------------------------------------------------------------------------

* Cx sits on d1, where M1 integrates. Returned to vdd so that M2's gate follows
* supply ripple.
xcx   d1    vdd  cap_cmim w=50u l=50u                              $ 3.7 pF, damps the loop for noise
* x swings at each track start and couples through the sink's gate
* capacitance into vbn and vcn, whose drivers recover in tens of ns
xcbn  vbn   vss  cap_cmim w=42u l=42u                              $ also filters the bias noise
xcbc  vcn   vss  cap_cmim w=30u l=30u

.ends cacfol_fvf_source_tied
