* enc bench probes, written by benches/patterns/make_patterns.py from bazca/devices.py
let gds_xcsa_xscr = @n.xchannel.xcsa.xscr.nsg13_lv_nmos[gds]
let gds_xcsa_xscs = @n.xchannel.xcsa.xscs.nsg13_lv_nmos[gds]
let gds_xcsa_xsrange = @n.xchannel.xcsa.xsrange.nsg13_lv_nmos[gds]
let gds_xcsa_xsrangep = @n.xchannel.xcsa.xsrangep.nsg13_lv_pmos[gds]
let gds_xcsa_xsref = @n.xchannel.xcsa.xsref.nsg13_lv_nmos[gds]
let gds_xcsa_xsrr = @n.xchannel.xcsa.xsrr.nsg13_lv_nmos[gds]
let gds_xcsa_xsrst = @n.xchannel.xcsa.xsrst.nsg13_lv_nmos[gds]
let gds_xstage2_xsr = @n.xchannel.xstage2.xsr.nsg13_lv_nmos[gds]
let gds_xstage2_xsrp = @n.xchannel.xstage2.xsrp.nsg13_lv_pmos[gds]
let gds_xstage2_xsv = @n.xchannel.xstage2.xsv.nsg13_lv_nmos[gds]
let gds_xstage2_xsvp = @n.xchannel.xstage2.xsvp.nsg13_lv_pmos[gds]
let ige_xcsa_xmp1 = @n.xchannel.xcsa.xmp1.nsg13_lv_pmos[ige]
let ige_xcsa_xmp2 = @n.xchannel.xcsa.xmp2.nsg13_lv_pmos[ige]
set probes = ( gds_xcsa_xscr gds_xcsa_xscs gds_xcsa_xsrange gds_xcsa_xsrangep gds_xcsa_xsref gds_xcsa_xsrr gds_xcsa_xsrst gds_xstage2_xsr gds_xstage2_xsrp gds_xstage2_xsv gds_xstage2_xsvp ige_xcsa_xmp1 ige_xcsa_xmp2 )
