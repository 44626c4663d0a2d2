* charge_amplifier
.subckt charge_amplifier VDD VSS IN VOUT VREF1 RST RANGE IBIAS POR

* BIAS
* PMOS mirror unit: 5 um by 1 um at 2.5 uA, gm/ID 14 (gmid_pmos.csv, L=1).
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=4       ; 10 uA, four units
XMPT TAIL IBIAS VDD VDD sg13_lv_pmos w=345u l=1u ng=69      ; 172 uA, vdsat 0.14 V, 0.23 V across it at ss_cold
XMPL1 NBIAS IBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2      ; 5 uA
XMPL2 NCAS IBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2       ; 5 uA

* The cascode branch current is the small difference between a sink and a pair
* device, so the sink diode is held at the fold-node Vds by a cascode replica.
XMNBC NBIAS NCAS NBD VSS sg13_lv_nmos w=4u l=1u             ; cascode density
XMNB NBD NBIAS VSS VSS sg13_lv_nmos w=3.2u l=4u             ; sink unit, 5 uA, gm/ID 9
XMNA NCAS NCAS NRES VSS sg13_lv_nmos w=4u l=1u              ; cascode density
XRN NRES VSS VSS rppd w=0.5u l=110u                         ; 57 kohm, fold nodes near 0.28 V
XMNL3 PCAS NBIAS VSS VSS sg13_lv_nmos w=3.2u l=4u           ; sink unit
XMPA PCAS PCAS PRES VDD sg13_lv_pmos w=4u l=0.5u            ; top cascode density
XRP VDD PRES VSS rppd w=0.5u l=88u                          ; 46 kohm, top mirror Vsd near 0.23 V

* INPUT PAIR
* The pair runs at gm/ID 20 (gmid_pmos.csv, L=0.5). With 1/f and gate current
* noise counted, the ENC rises steadily as Cgg goes from Cdet/3 to Cdet (L from
* 0.5 to 0.8 um at the same gm/ID), so Cgg is set at the low end, 0.67 pF.
XMP1 FOLD1 IN TAIL TAIL sg13_lv_pmos w=280u l=0.5u ng=35    ; see above
XMP2 FOLD2 REFG TAIL TAIL sg13_lv_pmos w=280u l=0.5u ng=35  ; matches XMP1

* FOLDED CASCODE
* The output stage lets the fold nodes sit near 0.28 V, so the sinks run at a
* low gm/ID and add little noise. L=4 keeps their 1/f noise down.
XMN1 FOLD1 NBIAS VSS VSS sg13_lv_nmos w=60.8u l=4u ng=19    ; 97 uA, vdsat 0.21 V (gmid_nmos.csv, L=2, gm/ID 9)
XMN2 FOLD2 NBIAS VSS VSS sg13_lv_nmos w=60.8u l=4u ng=19    ; matches XMN1
XMC1 MIRROR NCAS FOLD1 VSS sg13_lv_nmos w=6u l=1u           ; 11 uA
XMC2 OUT1 NCAS FOLD2 VSS sg13_lv_nmos w=6u l=1u
XMPC1 MIRROR PCAS TOP1 VDD sg13_lv_pmos w=6u l=0.5u         ; 11 uA
XMPC2 OUT1 PCAS TOP2 VDD sg13_lv_pmos w=6u l=0.5u

* The mirror input sits one Vsg of XMPM below VDD and OUT1 one Vsg of XMO below
* VDD. At 1.08 V and 85 C the first must clear the fold node and XMC1, and at
* 1.32 V the second must still leave XMPM2 and XMPC2 saturated. That sets XMPM
* at gm/ID 10 and XMO at a low gm/ID.
XMPM1 TOP1 MIRROR VDD VDD sg13_lv_pmos w=12u l=1u ng=2      ; gm/ID 10, see above
XMPM2 TOP2 MIRROR VDD VDD sg13_lv_pmos w=12u l=1u ng=2

* OUTPUT STAGE
XMO VOUT OUT1 VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6        ; 31 uA, see above
XMON VOUT NBIAS VSS VSS sg13_lv_nmos w=19.2u l=4u ng=6      ; six sink units

* COMPENSATION
XRZ OUT1 ZERO VSS rppd w=1u l=20u                           ; 5.3 kohm, Miller zero in the left half plane
XCCH ZERO VOUT cap_cmim w=33.61u l=33.61u                   ; 1.7 pF, high range crosses near 3 MHz
XCCX ZERO COMPX cap_cmim w=36.46u l=36.46u                  ; 2 pF more in the low range and in reset
XSCR COMPX RANGEB VOUT VSS sg13_lv_nmos w=10u l=0.5u ng=2
XSCS COMPX RSTLATE VOUT VSS sg13_lv_nmos w=10u l=0.5u ng=2

* FEEDBACK
* Every feedback capacitor is a 1.14 um strip, so the perimeter term is the
* same share of Cf in both ranges. Each strip is 103 fF, not 100 fF, which puts
* the channel gain midway between its ss_hot (wcs) and ff_hot (bcs) values.
XCFH IN VOUT cap_cmim w=1.14u l=57.66u                      ; Cf_hi
XCFL1 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL2 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL3 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL4 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL5 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL6 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL7 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL8 LOWCAP VOUT cap_cmim w=1.14u l=57.66u
XCFL9 LOWCAP VOUT cap_cmim w=1.14u l=57.66u

* SWITCHES
* The reset switch is weak on purpose. With 1 pF of feedback in reset its
* resistance puts a lag in the loop at 1 to 6 MHz, well under the 12 to 16 MHz
* crossing, and the reset still settles with a time constant under 55 ns.
* XCINJ returns the charge that XSRST and XSRR leave on IN when they open. A
* MOS dummy would do the same but draws tens of pA of gate current from IN.
* REFG with XCHOLD and Cgg has about the capacitance of IN with the detector,
* so the pair's gate current moves both gates alike and the output hardly
* drifts between the two samples.
XSRST VOUT RST IN VSS sg13_lv_nmos w=0.3u l=1.5u            ; 38 kohm at ss_cold, see above
XSRANGE LOWCAP RANGEB IN VSS sg13_lv_nmos w=4u l=0.5u       ; 1.1 kohm at ss_cold (switch_ron.csv, W=4)
XSRR LOWCAP RST IN VSS sg13_lv_nmos w=1.5u l=0.5u           ; 3.1 kohm at ss_cold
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

* WIRE LOADS
CWIN IN VSS 20f                                             ; wire load
CWOUT VOUT VSS 30f                                          ; wire load
CWOUT1 OUT1 VSS 10f                                         ; wire load
CWF1 FOLD1 VSS 10f                                          ; wire load
CWF2 FOLD2 VSS 10f                                          ; wire load
CWTAIL TAIL VSS 20f                                         ; wire load
CWREFG REFG VSS 10f                                         ; wire load
CWLOW LOWCAP VSS 10f                                        ; wire load
CWCX COMPX VSS 20f                                          ; wire load
.ends charge_amplifier
