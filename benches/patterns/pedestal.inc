* pedestal: phases and detector charge, written by benches/patterns/make_patterns.py
Vrange range_drive 0 PWL(
+ 0.000n {vdd} 16010.000n {vdd} 16012.000n {0} )
Rrange range_drive range 200
Vrst rst_drive 0 PWL(
+ 0.000n {vdd} 12150.000n {vdd} 12152.000n {0} 14000.000n {0} 14002.000n {vdd} 14150.000n {vdd}
+ 14152.000n {0} 16000.000n {0} 16002.000n {vdd} 16150.000n {vdd} 16152.000n {0} 18000.000n {0}
+ 18002.000n {vdd} 18150.000n {vdd} 18152.000n {0} )
Rrst rst_drive rst 200
Vrst2 rst2_drive 0 PWL(
+ 0.000n {vdd} 12400.000n {vdd} 12402.000n {0} 13962.000n {0} 13964.000n {vdd} 14400.000n {vdd}
+ 14402.000n {0} 15962.000n {0} 15964.000n {vdd} 16400.000n {vdd} 16402.000n {0} 17962.000n {0}
+ 17964.000n {vdd} 18400.000n {vdd} 18402.000n {0} )
Rrst2 rst2_drive rst2 200
Vshr shr_drive 0 PWL(
+ 0.000n {vdd} 12730.000n {vdd} 12732.000n {0} 14320.000n {0} 14322.000n {vdd} 14730.000n {vdd}
+ 14732.000n {0} 16320.000n {0} 16322.000n {vdd} 16730.000n {vdd} 16732.000n {0} 18320.000n {0}
+ 18322.000n {vdd} 18730.000n {vdd} 18732.000n {0} )
Rshr shr_drive shr 200
Vshs shs_drive 0 PWL(
+ 0.000n {vdd} 12000.000n {vdd} 12002.000n {0} 12800.000n {0} 12802.000n {vdd} 13950.000n {vdd}
+ 13952.000n {0} 14800.000n {0} 14802.000n {vdd} 15950.000n {vdd} 15952.000n {0} 16800.000n {0}
+ 16802.000n {vdd} 17950.000n {vdd} 17952.000n {0} 18800.000n {0} 18802.000n {vdd} 19950.000n {vdd}
+ 19952.000n {0} )
Rshs shs_drive shs 200
* electrons collected: charge leaves IN
Idet in 0 PWL(
+ 0.000n 0 )
.param tstop=20.5000u
