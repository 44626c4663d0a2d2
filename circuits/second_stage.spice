* second_stage
.subckt second_stage VDD VSS VIN V2 VREF2 RST2 IBIAS

* BIAS
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=5          ; 5 uA pin diode, gm/ID 8 (gmid_pmos.csv, L=2)
XMPM NBN IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=5            ; 5 uA to the NMOS diode
XMND NBN NBN VSS VSS sg13_lv_nmos w=10u l=2u ng=5             ; tail unit, gm/ID 18
XMNS NCP NBN VSS VSS sg13_lv_nmos w=10u l=2u ng=5             ; 5 uA through the PMOS reference
XRP NDP NCP VSS rppd w=0.5u l=61.54u                          ; 32 kohm, NCP 0.16 V below NDP
XMPD NDP NDP NPD VDD sg13_lv_pmos w=10u l=2u ng=5             ; folding source unit
XRD VDD NPD VSS rppd w=0.5u l=57.69u                          ; 30 kohm, same 0.15 V drop as XRF1

* BIAS FILTERS
* The cascode, folding and tail gates take their bias through 300 kohm into
* 2 pF. Their noise would otherwise reach V2 through the cascodes and XM7.
XRFP NCP NCPF VSS rhigh w=0.5u l=92.59u
XCFP NCPF VDD cap_cmim w=36.46u l=36.46u
XRFD NDP NDPF VSS rhigh w=0.5u l=92.59u
XCFD NDPF VDD cap_cmim w=36.46u l=36.46u
XRFN NBN NBNF VSS rhigh w=0.5u l=92.59u
XCFN NBNF VSS cap_cmim w=36.46u l=36.46u

* INPUT PAIR
XM1 NFL X NTAIL VSS sg13_lv_nmos w=22u l=1u ng=4              ; 11 uA, gm/ID 22 (gmid_nmos.csv, L=1)
XM2 NFO VR NTAIL VSS sg13_lv_nmos w=22u l=1u ng=4             ; matches XM1
XMT NTAIL NBNF VSS VSS sg13_lv_nmos w=44u l=2u ng=22          ; 22 uA

* FOLDED CASCODE
* The folding sources carry 1.5 times the pair current and the mirror only the
* rest, because their noise adds to the pair's in that ratio. Their source
* resistors take 0.15 V, which lowers the noise current they add.
XRF1 VDD NPF1 VSS rppd w=0.5u l=17.48u                        ; 9.1 kohm
XRF2 VDD NPF2 VSS rppd w=0.5u l=17.48u
XMP1 NFL NDPF NPF1 VDD sg13_lv_pmos w=33u l=2u ng=11          ; 17 uA
XMP2 NFO NDPF NPF2 VDD sg13_lv_pmos w=33u l=2u ng=11
XMPC1 NMA NCPF NFL VDD sg13_lv_pmos w=48u l=1u ng=12          ; weak inversion, low Vsg
XMPC2 N1 NCPF NFO VDD sg13_lv_pmos w=48u l=1u ng=12

* XRSB lets the mirror bias its own cascodes. It puts their gates 60 mV above
* the mirror gates, so both stay saturated as the mirror current moves over corners.
XMNC1 NML NMA NSL VSS sg13_lv_nmos w=24u l=2u ng=4            ; weak inversion
XMNC2 N1 NMA NSO VSS sg13_lv_nmos w=24u l=2u ng=4
XRSB NMA NML VSS rppd w=0.5u l=19.23u                         ; 10 kohm
XMN1 NSL NML VSS VSS sg13_lv_nmos w=3u l=4u                   ; 6 uA, gm/ID 9 for low noise, large area against 1/f noise
XMN2 NSO NML VSS VSS sg13_lv_nmos w=3u l=4u

* FOLD CLAMPS
* The tail carries more than a folding source. When RST2 connects X to a low
* V2, XM2 would take the whole tail, pull NFO down and draw charge from VR and
* VREF2 as it leaves saturation. XMK1 and XMK2 supply the difference instead.
* Their gate sits one replica Vgs above a replica of the fold level, so they
* carry under 0.1 uA in normal operation. XMPKB is a weak pull-up, and at
* 1.08 V it leaves NK close to VDD, which still keeps the clamps off.
XMPKB NK IBIAS VDD VDD sg13_lv_pmos w=8u l=20u                ; about 1 uA where it has headroom
XMKR NK NK NKS VSS sg13_lv_nmos w=16u l=1u ng=8               ; twenty times the clamp width
XMPCR VSS NCPF NKS VDD sg13_lv_pmos w=9.6u l=1u ng=2          ; XMPC1 density
XMK1 VDD NK NFL VSS sg13_lv_nmos w=0.8u l=1u
XMK2 VDD NK NFO VSS sg13_lv_nmos w=0.8u l=1u

* RESET BOOST
* While RST2 is high the tail current is doubled and each folding source gains
* 12 uA, so the reset slews and settles faster against XCM and XCL. The added
* currents are common mode and balanced, so switching them off at the end of
* RST2 leaves the same small step on V2 in every period.
XSX NX RST2B VDD VDD sg13_lv_pmos w=8u l=0.5u                 ; enable
XRX1 NX NPX1 VSS rppd w=0.5u l=24.04u                         ; 12.5 kohm, XRF1 drop
XRX2 NX NPX2 VSS rppd w=0.5u l=24.04u
XMX1 NFL NDPF NPX1 VDD sg13_lv_pmos w=24u l=2u ng=12          ; 12 uA
XMX2 NFO NDPF NPX2 VDD sg13_lv_pmos w=24u l=2u ng=12
XMTX NTAIL NBNF NTX VSS sg13_lv_nmos w=44u l=2u ng=22         ; 22 uA
XSTX NTX RST2 VSS VSS sg13_lv_nmos w=4u l=0.5u                ; enable

* OUTPUT STAGE
* XM7 follows N1 through XCAB above 30 kHz, so the output can source several
* times its 20 uA while the reset pulls V2 up against XCL and XCM. XRAB sets
* its DC bias from the pin diode.
XM6 V2 N1 VSS VSS sg13_lv_nmos w=3u l=1u                      ; 20 uA, Vgs 0.43 V keeps the NMOS stack under N1 saturated
XM7 V2 N7G VDD VDD sg13_lv_pmos w=16u l=2u ng=8               ; 20 uA, four times XMPB
XCAB N1 N7G cap_cmim w=40.77u l=40.77u                        ; 2.5 pF
XRAB IBIAS N7G VSS rhigh w=0.5u l=617.28u                     ; 2 Mohm, folded in layout
XRZ V2 NZ VSS rppd w=0.5u l=14.42u                            ; 7.5 kohm, left-half-plane zero near the output pole
XCM NZ N1 cap_cmim w=65.27u l=65.27u                          ; 6.4 pF, closed-loop pole 106 ns at tt

* XCL bounds the bandwidth of the output-stage and XRZ noise at V2, which the
* Miller loop does not filter above its crossing.
XCL V2 VSS cap_cmim w=63.19u l=63.19u                         ; 6 pF

* FEEDBACK NETWORK
XCC VIN X cap_cmim w=16.28u l=16.28u                          ; Cc 400 fF, compact square
XC2A X V2 cap_cmim w=1.14u l=27.08u                           ; C2 in four strips, Cc/C2 = 2.06
XC2B X V2 cap_cmim w=1.14u l=27.08u
XC2C X V2 cap_cmim w=1.14u l=27.08u
XC2D X V2 cap_cmim w=1.14u l=27.08u

* RESET SWITCH
* X sits at VREF2, up to 0.65 V, where the NMOS alone is too slow at ss, so a
* PMOS is added. Each device has a half-size dummy on X, clocked by the complement.
XSR X RST2 V2 VSS sg13_lv_nmos w=1u l=0.5u
XSRP X RST2B V2 VDD sg13_lv_pmos w=1u l=0.5u
XDR X RST2B X VSS sg13_lv_nmos w=0.5u l=0.5u
XDRP X RST2 X VDD sg13_lv_pmos w=0.5u l=0.5u
XIP RST2B RST2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIN RST2B RST2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* HELD REFERENCE
* VREF2 is sampled with RST2 onto a copy of the X capacitance through a copy of
* the reset switch. Its noise is then frozen for CDS, and the two release steps
* cancel at V2.
XSV VREF2 RST2 VR VSS sg13_lv_nmos w=1u l=0.5u
XSVP VREF2 RST2B VR VDD sg13_lv_pmos w=1u l=0.5u
XDV VR RST2B VR VSS sg13_lv_nmos w=0.5u l=0.5u
XDVP VR RST2 VR VDD sg13_lv_pmos w=0.5u l=0.5u
XCRC VR VSS cap_cmim w=16.28u l=16.28u                        ; copy of Cc
XCRA VR VSS cap_cmim w=1.14u l=27.08u                         ; copy of C2
XCRB VR VSS cap_cmim w=1.14u l=27.08u
XCRD VR VSS cap_cmim w=1.14u l=27.08u
XCRE VR VSS cap_cmim w=1.14u l=27.08u

* WIRE LOADS
CWX X VSS 3f                                                  ; wire load
CWVR VR VSS 3f                                                ; wire load
CWV2 V2 VSS 20f                                               ; wire load
CWN1 N1 VSS 5f                                                ; wire load
CWNZ NZ VSS 5f                                                ; wire load
CWN7G N7G VSS 5f                                              ; wire load
CWNSO NSO VSS 5f                                              ; wire load
CWNSL NSL VSS 5f                                              ; wire load
CWNFL NFL VSS 5f                                              ; wire load
CWNFO NFO VSS 5f                                              ; wire load
CWNML NML VSS 5f                                              ; wire load
CWNMA NMA VSS 5f                                              ; wire load
CWNT NTAIL VSS 3f                                             ; wire load
CWNK NK VSS 5f                                                ; wire load
CWNX NX VSS 5f                                                ; wire load
CWNBN NBN VSS 10f                                             ; wire load
CWNCP NCP VSS 10f                                             ; wire load
CWNDP NDP VSS 10f                                             ; wire load
CWR RST2B VSS 3f                                              ; wire load
.ends second_stage
