* sample_hold
.subckt sample_hold VDD VSS V2 SHR SHS OUTR OUTS IBIAS

* BIAS
* The pin diode is a self-cascoded pair with one gate, and each follower source
* repeats it at twice the width. The wide lower device puts about 3 Ut across
* the upper one, so a source needs less than 0.16 V to stay a current source.
XMBS NSB IBIAS VDD VDD sg13_lv_pmos w=40u l=2u ng=4           ; 5 uA, weak inversion (gmid_pmos.csv, L=2)
XMBK IBIAS IBIAS NSB VDD sg13_lv_pmos w=80u l=0.5u ng=8       ; sixteen times the W/L of XMBS

* RESET HALF
XSWR V2 SHR HR VSS sg13_lv_nmos w=1u l=0.5u                   ; 16 kohm at 0.55 V, ss_cold (switch_ron.csv)
XDWR HR SHRB HR VSS sg13_lv_nmos w=0.5u l=0.5u                ; half-size dummy
XCHR HR VSS cap_cmim w=25.77u l=25.77u                        ; 1 pF
XMFR VSS HR OUTR OUTR sg13_lv_pmos w=400u l=0.5u ng=40        ; W/L 800, Vsg 0.38 V at ss_cold
XMSR NSR IBIAS VDD VDD sg13_lv_pmos w=80u l=2u ng=8           ; 10 uA
XMKR OUTR IBIAS NSR VDD sg13_lv_pmos w=160u l=0.5u ng=16
XIPR SHRB SHR VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XINR SHRB SHR VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SIGNAL HALF
XSWS V2 SHS HS VSS sg13_lv_nmos w=1u l=0.5u
XDWS HS SHSB HS VSS sg13_lv_nmos w=0.5u l=0.5u
XCHS HS VSS cap_cmim w=25.77u l=25.77u
XMFS VSS HS OUTS OUTS sg13_lv_pmos w=400u l=0.5u ng=40
XMSS NSS IBIAS VDD VDD sg13_lv_pmos w=80u l=2u ng=8
XMKS OUTS IBIAS NSS VDD sg13_lv_pmos w=160u l=0.5u ng=16
XIPS SHSB SHS VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XINS SHSB SHS VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
CWHR HR VSS 5f                                                ; wire load
CWHS HS VSS 5f                                                ; wire load
CWOR OUTR VSS 10f                                             ; wire load
CWOS OUTS VSS 10f                                             ; wire load
CWNSR NSR VSS 5f                                              ; wire load
CWNSS NSS VSS 5f                                              ; wire load
CWNSB NSB VSS 3f                                              ; wire load
CWSR SHRB VSS 3f                                              ; wire load
CWSS SHSB VSS 3f                                              ; wire load
.ends sample_hold
