* charge_amplifier
.subckt charge_amplifier VDD VSS IN VOUT VREF1 RST RANGE IBIAS POR

* BIAS
* PMOS mirror unit: 5 um by 1 um at 2.5 uA, gm/ID 14 (gmid_pmos.csv, L=1).
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=4       ; 10 uA, four units
XMPT TAIL PBIAS VDD VDD sg13_lv_pmos w=430u l=1u ng=43      ; 215 uA
XMPL2 NCAS PBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2       ; 5 uA

* The sink reference must track the tail, because the cascode branch current
* is the small difference between a sink and a pair device. XMPLC copies the
* pair's Vsg from VREF1, so XMPL1 sits at the Vds of XMPT.
XMPL1 NT PBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2         ; 5 uA
XMPLC NBIAS VREF1 NT VDD sg13_lv_pmos w=16u l=0.5u ng=2     ; pair density

* BIAS FILTER
* The tail mirrors IBIAS 21.5 times, so its gate line is filtered near 40 kHz
* with the gate capacitance of XMPT and XCF. XSF shorts the resistor while POR
* is high, so the line follows the bias start-up.
XRF IBIAS PBIAS VSS rppd w=0.5u l=1077u                     ; 560 kohm, folded in layout
XCF PBIAS VDD cap_cmim w=52u l=52u                          ; 4 pF
XSF IBIAS PORB PBIAS VDD sg13_lv_pmos w=0.5u l=0.5u
XIPP PORB POR VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIPN PORB POR VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SINK BIAS
* Sink unit: 3.2 um by 2 um at 5 uA over 18 kohm. The sink diode is held at
* the fold-node Vds by a cascode replica and has its own unit resistor.
XMNBC NBIAS NCAS NBD VSS sg13_lv_nmos w=32u l=1u ng=4      ; weak inversion, room at ff_hot
XMNB NBD NBIAS NBS VSS sg13_lv_nmos w=3.2u l=2u             ; sink unit
XRNB NBS VSS VSS rppd w=2u l=138u                           ; unit resistor, 90 mV
XMNA NCAS NCAS NRES VSS sg13_lv_nmos w=16u l=1u ng=2       ; cascode density
XRN NRES VSS VSS rppd w=0.5u l=118u                         ; 62 kohm, fold nodes near 0.31 V
XMNL3 PCAS NBIAS NLS VSS sg13_lv_nmos w=3.2u l=2u           ; sink unit
XRL3 NLS VSS VSS rppd w=2u l=138u                           ; unit resistor

* TOP CASCODE BIAS
* PR copies the top mirror gate, and PCAS sits one resistor drop below it. The
* top mirror then keeps that drop across its drain at every corner.
XRPR VDD PRS VSS rppd w=1u l=56u                            ; 15 kohm, top mirror resistor times 1.5
XMPR PR PR PRS VDD sg13_lv_pmos w=20u l=1u ng=5             ; top mirror density
XRPD PR PCAS VSS rppd w=0.5u l=58u                          ; 30 kohm, 150 mV

* INPUT PAIR
* The pair runs at gm/ID 20 (gmid_pmos.csv, L=0.5). With 1/f and gate current
* noise counted, the ENC rises steadily as Cgg goes from Cdet/3 to Cdet (L from
* 0.5 to 0.8 um at the same gm/ID), so Cgg is set at the low end, 0.67 pF.
XMP1 FOLD1 IN TAIL TAIL sg13_lv_pmos w=280u l=0.5u ng=20    ; see above
XMP2 FOLD2 REFG TAIL TAIL sg13_lv_pmos w=280u l=0.5u ng=20  ; matches XMP1

* FOLDED CASCODE
* Each sink is 23 units over a 780 ohm source resistor, one unit more than half
* the tail, so the cascode branches carry 7.5 uA at tt. The 90 mV across the
* resistor is the room left at ss_cold; it cuts the 1/f noise of the sinks
* about fourfold but their white noise only a little.
XMN1 FOLD1 NBIAS S1 VSS sg13_lv_nmos w=73.6u l=2u ng=23     ; 115 uA
XMN2 FOLD2 NBIAS S2 VSS sg13_lv_nmos w=73.6u l=2u ng=23     ; matches XMN1
XRS1 S1 VSS VSS rppd w=8u l=23.4u                           ; 780 ohm, one unit resistor over 23
XRS2 S2 VSS VSS rppd w=8u l=23.4u
XMC1 MIRROR NCAS FOLD1 VSS sg13_lv_nmos w=24u l=1u ng=4     ; 7.5 uA
XMC2 OUT1 NCAS FOLD2 VSS sg13_lv_nmos w=24u l=1u ng=4
XMPC1 MIRROR PCAS TOP1 VDD sg13_lv_pmos w=24u l=0.5u ng=4   ; 7.5 uA
XMPC2 OUT1 PCAS TOP2 VDD sg13_lv_pmos w=24u l=0.5u ng=4

* TOP MIRROR
* Wide devices in weak inversion over 10 kohm. The resistors take 75 mV and the
* low Vsg of the wide PMOS gives most of it back to the fold side.
XMPM1 TOP1 MIRROR SM1 VDD sg13_lv_pmos w=32u l=1u ng=8
XMPM2 TOP2 MIRROR SM2 VDD sg13_lv_pmos w=32u l=1u ng=8
XRM1 VDD SM1 VSS rppd w=1u l=37.5u                          ; 10 kohm
XRM2 VDD SM2 VSS rppd w=1u l=37.5u

* OUTPUT STAGE
XMO VOUT OUT1 VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6        ; 30 uA
XMON VOUT NBIAS SO VSS sg13_lv_nmos w=19.2u l=2u ng=6       ; six sink units
XRSO SO VSS VSS rppd w=8u l=89.6u                           ; 3 kohm, one unit resistor over six

* COMPENSATION
XRZ OUT1 ZERO VSS rppd w=1u l=24u                           ; 6.3 kohm, Miller zero in the left half plane
XCCH ZERO VOUT cap_cmim w=33.61u l=33.61u                   ; 1.7 pF, high range crosses near 3 MHz
XCCX ZERO COMPX cap_cmim w=42u l=42u                        ; 2.65 pF more in the low range and in reset, for 55 degrees in reset on the extracted cell at ff_hot
XSCR COMPX RANGEB VOUT VSS sg13_lv_nmos w=10u l=0.5u ng=2
XSCS COMPX RSTLATE VOUT VSS sg13_lv_nmos w=10u l=0.5u ng=2

* FEEDBACK
* Every feedback capacitor is a 1.52 um strip, the narrowest whose top plate
* meets the TopMetal1 width, so the perimeter term is the same share of Cf in
* both ranges. The lengths are centred on the extracted layout, whose wiring
* adds about 9 fF across Cf_hi and 49 fF across the low-range feedback, for
* equal room at ss_hot (wcs) and ff_hot (bcs).
XCFH IN VOUT cap_cmim w=1.52u l=40.86u                      ; Cf_hi
XCFL1 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL2 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL3 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL4 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL5 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL6 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL7 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL8 IN LOWCAP cap_cmim w=1.52u l=42.77u
XCFL9 IN LOWCAP cap_cmim w=1.52u l=42.77u

* RANGE SWITCHES
* The range switches sit between the low-range strips and VOUT, so their gate
* currents flow into driven nodes and none reaches IN. The CMOS pair stays under
* 2 kohm from the reset level to beyond a 3x overload at ss_cold.
XSRANGE LOWCAP RANGEB VOUT VSS sg13_lv_nmos w=16u l=0.5u ng=4
XSRANGEP LOWCAP RANGE VOUT VDD sg13_lv_pmos w=4u l=0.5u          ; narrow, its junction and gate leakage reach IN through the strips
XSRR LOWCAP RST VOUT VSS sg13_lv_nmos w=1.5u l=0.5u         ; range capacitor in reset, 3.1 kohm at ss_cold

* RESET SWITCHES
* The reset switch is weak on purpose. With 1 pF of feedback in reset its
* resistance puts a lag in the loop at 1 to 6 MHz, well under the 12 to 16 MHz
* crossing, and the reset still settles with a time constant under 55 ns.
* XCINJ returns the charge that XSRST leaves on IN when it opens, and the share
* of the XSRR charge that reaches IN through the strips. A MOS dummy would do
* the same but draws tens of pA of gate current from IN.
* REFG with XCHOLD and Cgg has about the capacitance of IN with the detector,
* so the pair's gate current moves both gates alike and the output hardly
* drifts between the two samples.
XSRST VOUT RST IN VSS sg13_lv_nmos w=0.3u l=1.5u            ; 38 kohm at ss_cold, see above
XCINJ RSTB IN cap_cmim w=1.14u l=1.6u                       ; 2.9 fF, see above
XSREF VREF1 RST REFG VSS sg13_lv_nmos w=0.5u l=0.5u         ; 10 kohm at ss_cold
XCHOLD REFG VSS cap_cmim w=38.24u l=38.24u                  ; 2.2 pF, see above

* LOGIC
XIRP RANGEB RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIRN RANGEB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XISP RSTB RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XISN RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* XSCS must open after the IN switches, because its charge on VOUT would
* otherwise reach IN through XSRST. The long pull-down makes a slow falling edge.
XILP RSTLATE RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XILN RSTLATE RSTB VSS VSS sg13_lv_nmos w=0.3u l=2u

.ends charge_amplifier
