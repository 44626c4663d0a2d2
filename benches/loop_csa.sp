Charge amplifier alone, loop gain in the high range with the second stage's input as its load
.include circuits/charge_amplifier.spice

* SUPPLY, BIAS AND CONTROLS
* The bias block's 10 uA and VREF1 come from bench sources, and the output
* carries a MIM capacitor of the size of the second stage's Cc.
VDD vdd 0 {vdd}
Ibias ibias 0 10u
Vref vref1 0 0.4
Vrst rst 0 0
Vrange range 0 {vdd}
Vpor por 0 0

* CHARGE AMPLIFIER
Xcsa vdd 0 in vcsa vref1 rst range ibias por charge_amplifier
Cdet in 0 2p
Xload vcsa 0 cap_cmim w=16.28u l=16.28u

* HELD NODES
* Noiseless inductors tie every held node to the node that its reset switch
* ties it to, so the operating point is the reset level and the loop is that
* of the signal phase above a few hertz.
Lhin in vcsa 1e12
Lhref xcsa.refg vref1 1e12
Lhlow xcsa.lowcap vcsa 1e12
Lhcx xcsa.compx vcsa 1e12

* TEST CURRENTS
Iin 0 in dc 0 ac 0
Iout 0 vcsa dc 0 ac 0

.control
set config = high
alter iin acmag = 1
alter iout acmag = 0
ac dec 40 1e3 1e9
let z11 = v(in)
let z21 = v(vcsa)
set firstplot = $curplot
alter iin acmag = 0
alter iout acmag = 1
ac dec 40 1e3 1e9
let z12 = v(in)
let z22 = v(vcsa)
let z11 = {$firstplot}.z11
let z21 = {$firstplot}.z21
.include benches/loop_gain.inc
.endc
.end
