cacfol window bench
* ----------------------------------------------------------------------------
* window.sp    buffer headroom window and static linearity
* ----------------------------------------------------------------------------

* the drawn core stands for these blocks in the sign-off list, so the bench
* brings their schematics itself
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

* ----------------------------------------------------------------------------
* Buffer with its next stage
* ----------------------------------------------------------------------------

vdd     vdd  0    {vdd}
vss     vss  0    0
iref    vdd  iref 50u

xbias   vdd vss iref vbn vcn vcm vbn                 cacfol_bias

* 64 samples of one sine period, one sample per DC step of vstep
vstep   step 0    dc 0
bsrc    src  0    v = v(vcm) + 0.1 * sin(2 * pi * v(step) / 64)
rsrc    src  vin  50

xfvf    vdd vss vin vout x x vbn vcn             cacfol_fvf
xsw     vout vhold gate vss                      cacfol_switch
xhold   vhold vss                                cacfol_hold_cap
xquant  vhold vss cap_cmim w=8.2u l=8.2u
bgate   gate 0    v = 0.93 * (v(vdd) + v(vout))
* The bootstrap's track-mode input network on vout. The drawn bootstrap draws
* at most 274 fF (boot_load bench of datasheet/bootload.toml at ss_hot and
* ff_hot, 100 MHz, commit 63e751c), and the kit scales cparasitic by 0.9 at
* the ff corners, so 305 fF keeps that at every corner.
xboot   vout vss cparasitic c=305f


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
* Run
* ----------------------------------------------------------------------------

.control
* operating point at the input level
op
let g = @n.xfvf.xm1.nsg13_lv_pmos[gm] + @n.xfvf.xm1.nsg13_lv_pmos[gmb]
let g_ms = 1e3 * g
let gmb_over_gm = @n.xfvf.xm1.nsg13_lv_pmos[gmb] / @n.xfvf.xm1.nsg13_lv_pmos[gm]
let ib_ua = 1e6 * @n.xfvf.xm1.nsg13_lv_pmos[ids]
let ijs = @n.xfvf.xm1.nsg13_lv_pmos[ijsbot] + @n.xfvf.xm1.nsg13_lv_pmos[ijssti] + @n.xfvf.xm1.nsg13_lv_pmos[ijsgat]
let junction_pct = 100 * abs(ijs) / @n.xfvf.xm1.nsg13_lv_pmos[ids]
let iin_na = 1e9 * (v(src) - v(vin)) / 50
let vcm_v = v(vcm)
let vtop = v(vdd) - v(vout)
let vsg1 = v(vout) - v(vin)
let vds_sink = v(xfvf.d1)
let shift = v(x) - v(xfvf.d1)
let vds_sink_lower = v(xfvf.tail)
let supply_ua = -1e6 * i(vdd)
let power_mw = -1e3 * i(vdd) * v(vdd)
echo "vcm_v = $&vcm_v"
echo "vtop_v = $&vtop"
echo "vsg1_v = $&vsg1"
echo "ib_ua = $&ib_ua"
echo "g_ms = $&g_ms"
echo "gmb_over_gm = $&gmb_over_gm"
echo "junction_pct = $&junction_pct"
echo "iin_na = $&iin_na"
echo "x_v = $&vds_sink"
echo "shift_v = $&shift"
echo "sink_tail_v = $&vds_sink_lower"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"

* static transfer over one sine period
dc vstep 0 63 1
let phase = 2 * pi * v(step) / 64
let re1 = mean(v(vout) * cos(phase))
let im1 = mean(v(vout) * sin(phase))
let re2 = mean(v(vout) * cos(2 * phase))
let im2 = mean(v(vout) * sin(2 * phase))
let re3 = mean(v(vout) * cos(3 * phase))
let im3 = mean(v(vout) * sin(3 * phase))
let h1 = sqrt(re1^2 + im1^2)
let hd2_dbc = 20 * log10(sqrt(re2^2 + im2^2) / h1)
let hd3_dbc = 20 * log10(sqrt(re3^2 + im3^2) / h1)
let static_gain = 2 * h1 / 0.1

* sample 48 is the bottom of the swing, sample 16 the top
let vsg2_bottom = v(vdd)[48] - v(x)[48]
let vsd1_bottom = v(vout)[48] - v(xfvf.d1)[48]
let vsd2_bottom = v(vdd)[48] - v(vout)[48]
let x_bottom = v(xfvf.d1)[48]
let vsg2_top = v(vdd)[16] - v(x)[16]
let vsd1_top = v(vout)[16] - v(xfvf.d1)[16]
let vsd2_top = v(vdd)[16] - v(vout)[16]
let x_top = v(xfvf.d1)[16]

echo "vsg2_bottom_v = $&vsg2_bottom"
echo "vsd1_bottom_v = $&vsd1_bottom"
echo "vsd2_bottom_v = $&vsd2_bottom"
echo "x_bottom_v = $&x_bottom"
echo "vsg2_top_v = $&vsg2_top"
echo "vsd1_top_v = $&vsd1_top"
echo "vsd2_top_v = $&vsd2_top"
echo "x_top_v = $&x_top"
echo "static_gain = $&static_gain"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
