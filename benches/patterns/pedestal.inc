* pedestal: phases and detector charge, written by benches/patterns/make_patterns.py
Vrange range_drive 0 {vdd}
Rrange range_drive range 200
Vrst rst_drive 0 PWL(
+ 0.000n {vdd} 8150.000n {vdd} 8152.000n {0} 10000.000n {0} 10002.000n {vdd} 10150.000n {vdd}
+ 10152.000n {0} )
Rrst rst_drive rst 200
Vrst2 rst2_drive 0 PWL(
+ 0.000n {vdd} 8400.000n {vdd} 8402.000n {0} 9962.000n {0} 9964.000n {vdd} 10400.000n {vdd}
+ 10402.000n {0} )
Rrst2 rst2_drive rst2 200
Vshr shr_drive 0 PWL(
+ 0.000n {0} 8320.000n {0} 8322.000n {vdd} 8730.000n {vdd} 8732.000n {0} 10320.000n {0}
+ 10322.000n {vdd} 10730.000n {vdd} 10732.000n {0} )
Rshr shr_drive shr 200
Vshs shs_drive 0 PWL(
+ 0.000n {0} 8800.000n {0} 8802.000n {vdd} 9950.000n {vdd} 9952.000n {0} 10800.000n {0}
+ 10802.000n {vdd} 11950.000n {vdd} 11952.000n {0} )
Rshs shs_drive shs 200
* electrons collected: charge leaves IN
Idet in 0 PWL(
+ 0.000n 0 )
.param tstop=12.5000u
