* second_stage
.subckt second_stage VDD VSS VIN V2 VREF2 RST2 IBIAS POR

* BIAS
* Each cascode gate sits one resistor drop from a diode of the same density as
* the device it protects. The drop is a fixed number of thermal voltages because
* the pin current comes from the constant-gm bias on the same rppd.
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=5          ; 5 uA pin diode, gm/ID 8 (gmid_pmos.csv, L=2)
XMPM NCN IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=5            ; 5 uA to the NMOS diode
XRN NCN NBN VSS rppd w=0.5u l=52u                             ; 27 kohm, NCN 0.13 V above NBN
XMND NBN NBN VSS VSS sg13_lv_nmos w=10u l=2u ng=5             ; tail unit, gm/ID 18
XMNS NCP NBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4              ; 4 uA for the PMOS cascode bias
XRP NDP NCP VSS rppd w=0.5u l=62u                             ; 32 kohm, NCP 0.14 V below NDP
XMPD NDP NDP VDD VDD sg13_lv_pmos w=6.4u l=4u ng=4            ; XMPB density

* INPUT PAIR
* The source resistors halve the transconductance. That halves the Miller
* capacitor for the same pole, which doubles the slew rate the reset needs.
XM1 NFL X NS1 VSS sg13_lv_nmos w=10u l=1u ng=2                ; 4 uA, gm/ID 23 (gmid_nmos.csv, L=1)
XM2 NFO VR NS2 VSS sg13_lv_nmos w=10u l=1u ng=2               ; matches XM1
XRS1 NS1 NTAIL VSS rppd w=0.5u l=19u                          ; 10 kohm
XRS2 NS2 NTAIL VSS rppd w=0.5u l=19u
XMT NTAIL NBN VSS VSS sg13_lv_nmos w=16u l=2u ng=8            ; 8 uA

* FOLDED CASCODE
* The folding sources carry more than the whole tail, so a fold node never
* collapses while the pair is steered and the input gates keep their charge.
XMP1 NFL IBIAS VDD VDD sg13_lv_pmos w=16u l=4u ng=10          ; 10 uA
XMP2 NFO IBIAS VDD VDD sg13_lv_pmos w=16u l=4u ng=10
XMPC1 NML NCP NFL VDD sg13_lv_pmos w=16u l=1u ng=4            ; weak inversion, vdsat 0.14 V
XMPC2 N1 NCP NFO VDD sg13_lv_pmos w=16u l=1u ng=4
XMNC1 NML NCN NSL VSS sg13_lv_nmos w=24u l=2u ng=4            ; weak inversion, vdsat 0.12 V
XMNC2 N1 NCN NSO VSS sg13_lv_nmos w=24u l=2u ng=4
XMN1 NSL NML VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2            ; short channel for a higher Vgs on NML
XMN2 NSO NML VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* OUTPUT STAGE
* The common-source stage lets V2 reach 0.11 V at -20 C and 0.19 V at 85 C with
* an open-loop gain above 1000. XCM returns through the cascode source (NSO),
* which leaves no right-half-plane zero and no slow pole-zero doublet.
XM6 V2 N1 VSS VSS sg13_lv_nmos w=1.5u l=1u                    ; Vgs 0.33 V or more keeps the NMOS stack under N1 saturated
XM7 V2 IBIAS VDD VDD sg13_lv_pmos w=9.6u l=4u ng=6            ; 6 uA
XCM NSO V2 cap_cmim w=32.5u l=32.5u                           ; 1.59 pF, closed-loop pole 112 ns at tt

* FEEDBACK NETWORK
XCC VIN X cap_cmim w=16.28u l=16.28u                          ; Cc 400 fF, compact square
XC2A X V2 cap_cmim w=1.14u l=27.08u                           ; C2 in four strips, Cc/C2 = 2.06
XC2B X V2 cap_cmim w=1.14u l=27.08u
XC2C X V2 cap_cmim w=1.14u l=27.08u
XC2D X V2 cap_cmim w=1.14u l=27.08u

* RESET SWITCH
* X sits at VREF2, up to 0.63 V, where the NMOS alone is too slow at ss, so a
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
CWNSO NSO VSS 5f                                              ; wire load
CWNFL NFL VSS 5f                                              ; wire load
CWNFO NFO VSS 5f                                              ; wire load
CWNML NML VSS 5f                                              ; wire load
CWNT NTAIL VSS 3f                                             ; wire load
CWNBN NBN VSS 10f                                             ; wire load
CWNCN NCN VSS 10f                                             ; wire load
CWNCP NCP VSS 10f                                             ; wire load
CWR RST2B VSS 3f                                              ; wire load
.ends second_stage
