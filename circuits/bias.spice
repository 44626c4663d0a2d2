* bias
.subckt bias VDD VSS IB_CSA IB_ST2 IB_SH VREF1 VREF2 POR

* BETA MULTIPLIER
* The unit current is 5 uA at tt. XMK holds the drain of XMN2 about NS above NG,
* so both NMOS of the pair see nearly the same Vds. Long NMOS in weak inversion
* lose about 4% of their current for every 50 mV less Vds.
XMP2 PG PG VDD VDD sg13_lv_pmos w=24u l=2u ng=4       ; gm/ID 16 (gmid_pmos.csv)
XMP1 NG PG VDD VDD sg13_lv_pmos w=24u l=2u ng=4       ; matches XMP2
XMN1 NG NG VSS VSS sg13_lv_nmos w=20u l=2u ng=4       ; unit, gm/ID 22 (gmid_nmos.csv)
XMK PG NC NK VSS sg13_lv_nmos w=40u l=1u ng=8         ; quarter density lifts NK by about NS
XMN2 NK NG NS VSS sg13_lv_nmos w=160u l=2u ng=32      ; eight units
XRS NS VSS VSS rppd w=0.5u l=28.2u                    ; 14.6 kohm, 10 uA at IB_CSA

* START-UP
* XMSL keeps SU high while NG is low, and XMS then pulls current from the PMOS
* diode into the NMOS diode. Once NG is up XMSD takes SU to VSS and XMS is off.
XMSL SU VSS VDD VDD sg13_lv_pmos w=0.15u l=50u        ; about 0.1 uA
XMSD SU NG VSS VSS sg13_lv_nmos w=4u l=2u             ; sinks XMSL with NG at 0.17 V
XMS PG SU NG VSS sg13_lv_nmos w=1u l=1u               ; only seeds the loop

* CASCODE BIAS
* NB copies NG, so the cascodes hold every unit drain at the Vds of XMN1.
XMPC NC PG VDD VDD sg13_lv_pmos w=12u l=2u ng=2       ; half unit
XMNC NC NC NB VSS sg13_lv_nmos w=5u l=1u              ; cascode density
XMNB NB NB VSS VSS sg13_lv_nmos w=10u l=2u ng=2       ; unit density

* OUTPUTS
XMO1 O1 NG VSS VSS sg13_lv_nmos w=40u l=2u ng=8       ; two units
XMC1 IB_CSA NC O1 VSS sg13_lv_nmos w=20u l=1u ng=4    ; cascode density
XMO2 O2 NG VSS VSS sg13_lv_nmos w=20u l=2u ng=4       ; one unit
XMC2 IB_ST2 NC O2 VSS sg13_lv_nmos w=10u l=1u ng=2    ; cascode density
XMO3 O3 NG VSS VSS sg13_lv_nmos w=20u l=2u ng=4       ; one unit
XMC3 IB_SH NC O3 VSS sg13_lv_nmos w=10u l=1u ng=2     ; cascode density

* VREF1
* Each reference node sums a PTAT current, a share of VDD through its top
* resistor and a share of an NMOS diode voltage. The resistors are rppd like XRS,
* so the PTAT term does not move with the sheet resistance. VREF1 takes 8% of VDD
* and enough diode voltage to cancel its temperature drift near 0.40 V.
XMP3 VREF1 PG VDD VDD sg13_lv_pmos w=12u l=2u ng=2    ; half unit
XRT1 VDD VREF1 VSS rppd w=0.5u l=1048u                ; 539 kohm, folded in layout
XRA1 VREF1 D1 VSS rppd w=0.5u l=117u                  ; 60 kohm
XRB1 VREF1 VSS VSS rppd w=0.5u l=416u                 ; 214 kohm
XMD1 D1 D1 VSS VSS sg13_lv_nmos w=4u l=2u             ; gm/ID 18 at 2 uA
XC1 VREF1 VSS cap_cmim w=50u l=50u                    ; 3.8 pF against the hold kick

* VREF2
* VREF2 takes 18% of VDD, a smaller share of diode voltage and a larger PTAT
* term, so it rises by about 0.8 mV/K. The VDD share is kept low because VREF2
* must be within 2% of its final value once VDD is within 5% of its own.
XMP4 VREF2 PG VDD VDD sg13_lv_pmos w=12u l=2u ng=2    ; half unit
XRT2 VDD VREF2 VSS rppd w=0.5u l=1231u                ; 633 kohm, folded in layout
XRA2 VREF2 D2 VSS rppd w=0.5u l=541u                  ; 278 kohm
XRB2 VREF2 VSS VSS rppd w=0.5u l=539u                 ; 277 kohm
XMD2 D2 D2 VSS VSS sg13_lv_nmos w=4u l=2u             ; gm/ID 21 at 1.3 uA
XC2 VREF2 VSS cap_cmim w=50u l=50u                    ; 3.8 pF against the hold kick

* POWER-ON DELAY
* A small copy of the unit current charges XCPOR once the loop has started, and
* POR stays high until the ramp crosses the first inverter, about 5 us later.
* The blocks hold the fast-charge switches of their bias filters closed with it.
XMPOR DPOR PG VDD VDD sg13_lv_pmos w=0.5u l=4u        ; about 60 nA
XCPOR DPOR VSS cap_cmim w=20u l=20u                   ; 0.6 pF, POR falls 2.1 to 6.6 us after VDD
XIA1P PORA DPOR VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XIA1N PORA DPOR VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XIA2P PORB PORA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIA2N PORB PORA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIA3P POR PORB VDD VDD sg13_lv_pmos w=1u l=0.13u
XIA3N POR PORB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* WIRE LOADS
CWPG PG VSS 30f                                       ; wire load
CWNG NG VSS 40f                                       ; wire load
CWNC NC VSS 30f                                       ; wire load
CWNB NB VSS 5f                                        ; wire load
CWNK NK VSS 5f                                        ; wire load
CWNS NS VSS 5f                                        ; wire load
CWSU SU VSS 5f                                        ; wire load
CWD1 D1 VSS 5f                                        ; wire load
CWD2 D2 VSS 5f                                        ; wire load
CWO1 O1 VSS 5f                                        ; wire load
CWO2 O2 VSS 5f                                        ; wire load
CWO3 O3 VSS 5f                                        ; wire load
CWPOR DPOR VSS 3f                                     ; wire load
.ends
