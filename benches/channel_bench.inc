* Supply, detector and output loads of the transient channel benches

* SUPPLY
VDD vdd 0 PWL(0 0 1u {vdd})

* DETECTOR
Cdet in 0 2p
Ileak in 0 0.1p

* ADC INPUTS
Coutr outr 0 1p
Couts outs 0 1p
