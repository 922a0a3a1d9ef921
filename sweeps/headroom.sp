* sawrx preamp headroom terms from the operating point
.include ../spice/sawrx_pdlvl.spice
.include ../spice/sawrx_bias.spice
.include ../spice/sawrx_pair.spice
.include ../spice/sawrx_preamp.spice

* SUPPLIES
vpreamp VDDIO_PREAMP 0 {vddio}
vbias VDDIO_BIAS 0 {vddio}
vlevel VDDIO_LEVEL 0 {vddio}
vcore VDD 0 {vdd}
vpd PD 0 0

xlevel PD PDH PDHB VDDIO_LEVEL VDD 0 sawrx_pdlvl
xbias PDH PDHB BP BPC BN BNC VDDIO_BIAS BIAS_SRC2 VDDIO_BIAS 0 sawrx_bias
xbias_well BIAS_SRC2 0 ddnwpsub w=4.36u l=47.96u
* The hysteresis pairs' gates sit at VDD, above the mirror node, so the pairs
* stay off. At 0 V they conducted from the mirror node at fast, 105 C.
xdut IN VREF PRE BP BPC PDH PDHB VDDIO_PREAMP 0 VREF BN VDD VDD VDDIO_PREAMP VDDIO_PREAMP 0 VDDIO_PREAMP sawrx_preamp

vin IN 0 1.25
vref VREF 0 1.25

* Each device is read as PSP reports it, in magnitudes: vto at zero bias,
* vts with its own source-bulk voltage, vgt = vgs - vth and vdss.
.control
* TOP END, VREF 1.25 V, IN AT VREF THEN HIGH
op
let tail_ua = -i(vpreamp)*1e6
set top_tail = $&tail_ua
alter vin dc = 1.45
op
let tail_ua = -i(vpreamp)*1e6
let top_tail_change_pct = (tail_ua - $top_tail)/$top_tail*100
let top_common_v = v(xdut.common)
let top_unit_vsd = @n.xdut.xtop1.nsg13_hv_pmos[vds]
let top_unit_vdsat = @n.xdut.xtop1.nsg13_hv_pmos[vdss]
let top_unit_vgt = @n.xdut.xtop1.nsg13_hv_pmos[vgt]
let top_unit_vto = @n.xdut.xtop1.nsg13_hv_pmos[vto]
let top_unit_vts = @n.xdut.xtop1.nsg13_hv_pmos[vts]
let top_cascode_vsd = @n.xdut.xcas1.nsg13_hv_pmos[vds]
let top_cascode_vdsat = @n.xdut.xcas1.nsg13_hv_pmos[vdss]
let top_cascode_vgt = @n.xdut.xcas1.nsg13_hv_pmos[vgt]
let top_cascode_vto = @n.xdut.xcas1.nsg13_hv_pmos[vto]
let top_cascode_vts = @n.xdut.xcas1.nsg13_hv_pmos[vts]
let top_cascode_vsb = @n.xdut.xcas1.nsg13_hv_pmos[vsb]
let top_ref_vsg = @n.xdut.xpair.xb1.nsg13_hv_pmos[vgs]
let top_ref_vgt = @n.xdut.xpair.xb1.nsg13_hv_pmos[vgt]
let top_ref_vto = @n.xdut.xpair.xb1.nsg13_hv_pmos[vto]
let top_ref_vts = @n.xdut.xpair.xb1.nsg13_hv_pmos[vts]
let top_ref_share_pct = (@n.xdut.xpair.xb1.nsg13_hv_pmos[ids] + @n.xdut.xpair.xb2.nsg13_hv_pmos[ids])/tail_ua*1e8
let top_unit_margin_v = top_unit_vsd - top_unit_vdsat
let top_cascode_margin_v = top_cascode_vsd - top_cascode_vdsat
echo "top_tail_ua = $top_tail"
echo "top_tail_change_pct = $&top_tail_change_pct"
echo "top_common_v = $&top_common_v"
echo "top_unit_vsd = $&top_unit_vsd"
echo "top_unit_vdsat = $&top_unit_vdsat"
echo "top_unit_vgt = $&top_unit_vgt"
echo "top_unit_vto = $&top_unit_vto"
echo "top_unit_vts = $&top_unit_vts"
echo "top_unit_margin_v = $&top_unit_margin_v"
echo "top_cascode_vsd = $&top_cascode_vsd"
echo "top_cascode_vdsat = $&top_cascode_vdsat"
echo "top_cascode_vgt = $&top_cascode_vgt"
echo "top_cascode_vto = $&top_cascode_vto"
echo "top_cascode_vts = $&top_cascode_vts"
echo "top_cascode_vsb = $&top_cascode_vsb"
echo "top_cascode_margin_v = $&top_cascode_margin_v"
echo "top_ref_vsg = $&top_ref_vsg"
echo "top_ref_vgt = $&top_ref_vgt"
echo "top_ref_vto = $&top_ref_vto"
echo "top_ref_vts = $&top_ref_vts"
echo "top_ref_share_pct = $&top_ref_share_pct"

* BOTTOM END, VREF 0.8 V, IN AT VREF THEN LOW
alter vref dc = 0.8
alter vin dc = 0.8
op
let tail_ua = -i(vpreamp)*1e6
set bottom_tail = $&tail_ua
alter vin dc = 0.6
op
let tail_ua = -i(vpreamp)*1e6
let bottom_tail_change_pct = (tail_ua - $bottom_tail)/$bottom_tail*100
let bottom_common_v = v(xdut.common)
let bottom_mirror_v = v(xdut.mirror)
let bottom_in_vsg = @n.xdut.xpair.xa1.nsg13_hv_pmos[vgs]
let bottom_in_vsd = @n.xdut.xpair.xa1.nsg13_hv_pmos[vds]
let bottom_in_vdsat = @n.xdut.xpair.xa1.nsg13_hv_pmos[vdss]
let bottom_in_vgt = @n.xdut.xpair.xa1.nsg13_hv_pmos[vgt]
let bottom_in_vto = @n.xdut.xpair.xa1.nsg13_hv_pmos[vto]
let bottom_in_vts = @n.xdut.xpair.xa1.nsg13_hv_pmos[vts]
let bottom_load_vgs = @n.xdut.xload1.nsg13_hv_nmos[vgs]
let bottom_load_vgt = @n.xdut.xload1.nsg13_hv_nmos[vgt]
let bottom_load_vto = @n.xdut.xload1.nsg13_hv_nmos[vto]
let bottom_load_vts = @n.xdut.xload1.nsg13_hv_nmos[vts]
let bottom_in_margin_v = bottom_in_vsd - bottom_in_vdsat
echo "bottom_tail_ua = $bottom_tail"
echo "bottom_tail_change_pct = $&bottom_tail_change_pct"
echo "bottom_common_v = $&bottom_common_v"
echo "bottom_mirror_v = $&bottom_mirror_v"
echo "bottom_in_vsg = $&bottom_in_vsg"
echo "bottom_in_vsd = $&bottom_in_vsd"
echo "bottom_in_vdsat = $&bottom_in_vdsat"
echo "bottom_in_vgt = $&bottom_in_vgt"
echo "bottom_in_vto = $&bottom_in_vto"
echo "bottom_in_vts = $&bottom_in_vts"
echo "bottom_in_margin_v = $&bottom_in_margin_v"
echo "bottom_load_vgs = $&bottom_load_vgs"
echo "bottom_load_vgt = $&bottom_load_vgt"
echo "bottom_load_vto = $&bottom_load_vto"
echo "bottom_load_vts = $&bottom_load_vts"
.endc
.end
