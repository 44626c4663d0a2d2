* second_stage
.subckt second_stage VDD VSS VIN V2 VREF2 RST2 IBIAS POR

* BIAS
* PMOS unit: a 2.5 um by 4 um finger at 2.5 uA, gm/ID near 6 (gmid_pmos.csv).
* Every source that is on in the signal phase takes its gate from NPG, the pin
* diode filtered by XRF and the 860 um2 of gate that NPG drives. No capacitor is
* added: the folding sources take NPG in common, so its noise cancels in the
* mirror, and a 2200 um2 gate capacitor drew enough gate current through XRF at
* ff_hot to move the stage current by 4%. POR shorts XRF at power-up.
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=5u l=4u ng=2          ; 5 uA pin diode
XRF IBIAS NPG VSS rppd w=0.5u l=385u                          ; 200 kohm, folded in layout
XSF IBIAS POR NPG VSS sg13_lv_nmos w=2u l=0.5u               ; fast charge, CMOS because NPG sits mid-supply
XSFP IBIAS PORB NPG VDD sg13_lv_pmos w=2u l=0.5u              ; its PMOS half
XIPP PORB POR VDD VDD sg13_lv_pmos w=0.6u l=0.13u             ; POR inverter
XIPN PORB POR VSS VSS sg13_lv_nmos w=0.3u l=0.13u             ; POR inverter
XMPM NBN NPG VDD VDD sg13_lv_pmos w=5u l=4u ng=2              ; 5 uA to the NMOS diode
XMND NBN NBN VSS VSS sg13_lv_nmos w=10u l=2u ng=5             ; tail unit, gm/ID 18
XMNS NCP NBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4              ; 4 uA for the PMOS cascode bias
XRP NDP NCP VSS rppd w=0.5u l=96u                             ; 50 kohm, NCP 0.2 V below NDP
XMPD NDP NDP VDD VDD sg13_lv_pmos w=8u l=8u ng=2              ; folding source density

* XCM returns to the cascode source, so any noise on NCP reaches the output
* through it. XCP keeps that noise out of the CDS band.
XCP VDD NCP VDD VDD sg13_lv_pmos w=100u l=10u ng=10           ; about 9 pF of gate

* INPUT PAIR
XM1 NFL X NTAIL VSS sg13_lv_nmos w=24u l=1.5u ng=4            ; 10 uA, gm/ID 20 (gmid_nmos.csv)
XM2 NFO VR NTAIL VSS sg13_lv_nmos w=24u l=1.5u ng=4           ; matches XM1
XMT NTAIL NBN VSS VSS sg13_lv_nmos w=40u l=2u ng=20           ; 20 uA, four units

* FOLDED CASCODE
* The folding sources carry more than the whole tail, so a fold node never
* collapses while the pair is steered.
XMP1 NFL NPG VDD VDD sg13_lv_pmos w=45u l=8u ng=9             ; 22.5 uA, long against 1/f noise
XMP2 NFO NPG VDD VDD sg13_lv_pmos w=45u l=8u ng=9
XMPC1 NML NCP NFL VDD sg13_lv_pmos w=32u l=1u ng=8            ; weak inversion, low Vsg
XMPC2 N1 NCP NFO VDD sg13_lv_pmos w=32u l=1u ng=8
XMN1 NML NML VSS VSS sg13_lv_nmos w=12u l=6u ng=2             ; 12.5 uA, long against 1/f noise
XMN2 N1 NML VSS VSS sg13_lv_nmos w=12u l=6u ng=2

* OUTPUT STAGE
* XM7 must source the slew current of XCM and XCL, so it carries more than
* the tail. XCM returns through the cascode source (NFO), which leaves no
* right-half-plane zero.
XM6 NOUT N1 VSS VSS sg13_lv_nmos w=8u l=1u ng=4               ; 30 uA, vdsat under 0.2 V
XM7 NOUT NPG VDD VDD sg13_lv_pmos w=30u l=4u ng=12            ; 30 uA
XCM NFO NOUT cap_cmim w=60u l=60u                             ; 5.4 pF, closed-loop pole near 110 ns at tt

* OUTPUT FILTER
* V2 takes NOUT through a low-pass outside the loop, a second pole of about
* 60 ns at tt after the closed-loop pole. It cuts the noise bandwidth at the
* output pin more than a longer closed-loop pole would, for the same settling
* at the SHS edge: the enc bench on the schematic at ff_hot went from 274 to
* 246 e- (signoff sim). XBYN and XBYP short
* XRO while RST2 is high, so after an overload V2 comes back from the rail with
* NOUT and not through XRO. They open with the reset switch.
XRO NOUT V2 VSS rppd w=0.5u l=28.1u                           ; 15 kohm
XCL V2 VSS cap_cmim w=51.6u l=51.6u                           ; 4 pF
XBYN NOUT RST2 V2 VSS sg13_lv_nmos w=4u l=0.5u                ; bypass, 5.6 kohm at its weakest (ss_hot, make headroom)
XBYP NOUT RST2B V2 VDD sg13_lv_pmos w=8u l=0.5u               ; PMOS half, 18 kohm at its weakest (ss_cold)

* OVERLOAD CLAMP
* With NOUT at the bottom rail the loop saturates, and N1 would rise to the top
* rail and take NFO and the charge of XCM with it. XKC holds N1 one Vsg above
* NOUT, so the reset slew starts at once. It is off in normal operation.
XKC VSS NOUT N1 VDD sg13_lv_pmos w=4u l=0.5u

* FEEDBACK NETWORK
XCC VIN X cap_cmim w=16.28u l=16.28u                          ; Cc 400 fF, compact square
XC2A X NOUT cap_cmim w=1.14u l=27.08u                         ; C2 in four strips, Cc/C2 = 2.06
XC2B X NOUT cap_cmim w=1.14u l=27.08u
XC2C X NOUT cap_cmim w=1.14u l=27.08u
XC2D X NOUT cap_cmim w=1.14u l=27.08u

* RESET SWITCH
* X sits at VREF2, up to 0.65 V, where the NMOS alone is too slow at ss, so a
* PMOS is added. Each device has a half-size dummy on X, clocked by the complement.
XSR X RST2 NOUT VSS sg13_lv_nmos w=1u l=0.5u
XSRP X RST2B NOUT VDD sg13_lv_pmos w=1u l=0.5u
XDR X RST2B X VSS sg13_lv_nmos w=0.5u l=0.5u
XDRP X RST2 X VDD sg13_lv_pmos w=0.5u l=0.5u
XIP RST2B RST2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XIN RST2B RST2 VSS VSS sg13_lv_nmos w=2u l=0.13u

* HELD REFERENCE
* VREF2 is sampled with RST2 onto a copy of the X capacitance through a copy of
* the reset switch. Its noise is then frozen for CDS, and the two release steps
* cancel at the output.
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
CWNOUT NOUT VSS 10f                                           ; wire load
CWV2 V2 VSS 10f                                               ; wire load
CWN1 N1 VSS 5f                                                ; wire load
CWNFL NFL VSS 5f                                              ; wire load
CWNFO NFO VSS 5f                                              ; wire load
CWNML NML VSS 5f                                              ; wire load
CWNT NTAIL VSS 3f                                             ; wire load
CWNBN NBN VSS 10f                                             ; wire load
CWNPG NPG VSS 10f                                             ; wire load
CWPORB PORB VSS 3f                                            ; wire load
CWNCP NCP VSS 10f                                             ; wire load
CWR RST2B VSS 5f                                              ; wire load
.ends second_stage
