* two phase sources and a charge pulse, as the pattern generator writes them
Vrst rst_drive 0 PWL(
+ 0.000n {vdd} 150.000n {vdd} 152.000n {0} 2000.000n {0}
+ 2002.000n {vdd} 2150.000n {vdd} 2152.000n {0} )
Rrst rst_drive rst 200
Vshs shs_drive 0 PWL( 0.000n {vdd} 12.000u {vdd} 12.002u {0} )
Idet in 0 PWL( 0 0 760n 0 762n 8.33e-07 778n 8.33e-07 780n 0 )
.end
