* BAZCA channel top level
.subckt channel VDD VSS IN RANGE RST RST2 SHR SHS OUTR OUTS
Xbias VDD VSS ib_csa ib_st2 ib_sh vref1 vref2 por bias
Xcsa VDD VSS IN vcsa vref1 RST RANGE ib_csa por charge_amplifier
Xstage2 VDD VSS vcsa v2 vref2 RST2 ib_st2 por second_stage
Xhold VDD VSS v2 SHR SHS OUTR OUTS ib_sh sample_hold

* WIRE LOADS BETWEEN BLOCKS
Cw_vcsa vcsa VSS 5f          ; wire load, CSA to second stage
Cw_v2 v2 VSS 5f              ; wire load, second stage to sample-and-hold
Cw_vref1 vref1 VSS 10f       ; wire load, bias to CSA
Cw_vref2 vref2 VSS 10f       ; wire load, bias to second stage
Cw_ib_csa ib_csa VSS 10f     ; wire load
Cw_ib_st2 ib_st2 VSS 10f     ; wire load
Cw_ib_sh ib_sh VSS 10f       ; wire load
.ends channel
