cacfol iin bench
* ----------------------------------------------------------------------------
* iin.sp    input and substrate current of the buffer
* ----------------------------------------------------------------------------

* the drawn core stands for these blocks in the sign-off list, so the bench
* brings their schematics itself
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

* ----------------------------------------------------------------------------
* Buffer in track with its next stage
* ----------------------------------------------------------------------------

vdd    vdd  0    {vdd}
iref   vdd  iref 50u
vss    vss  0    0

vsrc   src  0    dc 0
rsrc   src  vin  50

xbias  vdd vss iref vbn vcn vcm vbn                 cacfol_bias
xfvf   vdd vss vin vout x x vbn vcn             cacfol_fvf
xsw    vout vhold gate vss                      cacfol_switch
xhold  vhold vss                                cacfol_hold_cap
xquant vhold vss cap_cmim w=8.2u l=8.2u
bgate  gate 0    v = 0.93 * (v(vdd) + v(vout))
* The bootstrap's track-mode input network on vout. The drawn bootstrap draws
* at most 274 fF (boot_load bench of datasheet/bootload.toml at ss_hot and
* ff_hot, 100 MHz, commit 63e751c), and the kit scales cparasitic by 0.9 at
* the ff corners, so 305 fF keeps that at every corner.
xboot  vout vss cparasitic c=305f


* wire loads of the drawn core, each net's total from its extraction
* (make extract, then layout/net_caps.py, layout of commit 2cf766b)
xcw_vout      vout      vss cparasitic c=114.7f
xcw_vhold     vhold     vss cparasitic c=29.6f
xcw_x         x         vss cparasitic c=27.2f
xcw_vbn       vbn       vss cparasitic c=88.4f
xcw_vcn       vcn       vss cparasitic c=89.9f
xcw_iref      iref      vss cparasitic c=26.6f
xcw_vcm       vcm       vss cparasitic c=6.8f

* ----------------------------------------------------------------------------
* Parasitic vertical pnp of M1's source at equal current density
* ----------------------------------------------------------------------------

* M1's p+ source is the emitter, its n-well the base and the substrate the
* collector. The MOS model already sends the whole source junction current
* into the well, so this device only gives the share that leaves as collector
* current, at the same emitter current density and temperature.
xpnp   vss  base emitter pnpMPA a=2p p=6u
vbase  base vss  0
iemit  vss  emitter dc 1n

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* A failed operating point must stop the run. ngspice would otherwise fall
* back to a transient one, or keep the last point's values in its variables.
optran 1 1 1 0 10u 0
set strict_errorhandling

* each op opens a new plot, so values that cross plots are kept as variables
op
set level = "$&v(vcm)"
set area = "$&@n.xfvf.xm1.nsg13_lv_pmos[as]"
set worst_in = 0
set worst_sub = 0
set found = 0

* bottom, middle and top of the input swing
set points  = ( bottom middle top )
set offsets = ( -0.1 0 0.1 )
foreach index 1 2 3
  set point = $points[$index]
  unset junction into_pin emitter
  let vin_dc = $level + $offsets[$index]
  alter vsrc dc = $&vin_dc
  op
  let junction = abs(@n.xfvf.xm1.nsg13_lv_pmos[ijsbot] + @n.xfvf.xm1.nsg13_lv_pmos[ijssti] + @n.xfvf.xm1.nsg13_lv_pmos[ijsgat])
  let into_pin = (v(src) - v(vin)) / 50
  let emitter = junction * 2e-12 / $area
  set junction = "$&junction"
  set into_pin = "$&into_pin"
  set emitter = "$&emitter"

  alter iemit dc = $emitter
  op
  let collector = $junction * (1 - abs(i(vbase)) / $emitter)
  let corrected = $into_pin + collector

  * A point counts only when both of its currents exist in its own plot. The
  * test is quoted, because ngspice splits an unquoted & into its own word.
  set have_in = "$?&corrected"
  set have_sub = "$?&collector"
  if $have_in
    if $have_sub
      let iin_point = 1e9 * corrected
      let isub_point = 1e9 * collector
      set iin_{$point} = "$&iin_point"
      set isub_{$point} = "$&isub_point"
      if abs(corrected) > abs($worst_in)
        set worst_in = "$&corrected"
      end
      if collector > $worst_sub
        set worst_sub = "$&collector"
      end
      let next = $found + 1
      set found = "$&next"
    end
  end
end

* figures
if $found = 3
  let iin_na = 1e9 * $worst_in
  let isub_na = 1e9 * $worst_sub
  echo "iin_na = $&iin_na"
  echo "isub_na = $&isub_na"
  echo "iin_bottom_na = $iin_bottom"
  echo "iin_middle_na = $iin_middle"
  echo "iin_top_na = $iin_top"
  echo "isub_bottom_na = $isub_bottom"
  echo "isub_middle_na = $isub_middle"
  echo "isub_top_na = $isub_top"
else
  echo "error: only $found of 3 swing points gave both currents"
end
.endc
.end
