* charge_amplifier, a cut-down schematic
.subckt charge_amplifier VDD VSS IN VOUT REFG RST
XMP1 FOLD1 IN TAIL TAIL sg13_lv_pmos w=21u l=0.5u ng=3
XMP2 FOLD2 REFG TAIL TAIL sg13_lv_pmos w=21u l=0.5u ng=3
XSRST VOUT RST IN VSS sg13_lv_nmos w=0.3u l=1.5u
XRS1 S1 VSS VSS rppd w=8u l=23.4u
XCF IN VOUT cap_cmim w=1.14u l=57.66u
.ends charge_amplifier
