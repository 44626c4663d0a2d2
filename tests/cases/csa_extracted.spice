* charge_amplifier, extracted by Magic
.subckt charge_amplifier VDD VSS IN VOUT REFG RST
X0 fold1 IN tail tail sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.5u pre_layout=0
X1 tail IN fold1 tail sg13_lv_pmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.5u pre_layout=0
X2 tail tail tail tail sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.5u pre_layout=0
X3 FOLD1 in Tail TAIL sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u
+ w=7u l=0.5u pre_layout=0
X4 fold2 REFG tail tail sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.5u pre_layout=0
X5 tail REFG fold2 tail sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.5u pre_layout=0
X6 fold2 REFG tail tail sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.5u pre_layout=0
X7 IN RST VOUT VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1.5u pre_layout=0
X8 net_1_4_100_93 s1 VSS rppd l=11.7u w=8u b=0
X9 VSS net_1_4_100_93 VSS rppd l=11.7u w=8u b=0
X10 IN VOUT cap_cmim l=57.66u w=1.14u
Cw0 IN VOUT 5.24e-15
Cw1 IN tail 2.4e-14
.ends charge_amplifier
