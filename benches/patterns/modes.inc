* modes: phases and detector charge, written by benches/patterns/make_patterns.py
Vrange range_drive 0 PWL(
+ 0.000n {vdd} 20010.000n {vdd} 20012.000n {0} 26010.000n {0} 26012.000n {vdd} )
Rrange range_drive range 200
Vrst rst_drive 0 PWL(
+ 0.000n {vdd} 12150.000n {vdd} 12152.000n {0} 14000.000n {0} 14002.000n {vdd} 14150.000n {vdd}
+ 14152.000n {0} 16000.000n {0} 16002.000n {vdd} 16150.000n {vdd} 16152.000n {0} 18000.000n {0}
+ 18002.000n {vdd} 18150.000n {vdd} 18152.000n {0} 20000.000n {0} 20002.000n {vdd} 20150.000n {vdd}
+ 20152.000n {0} 22000.000n {0} 22002.000n {vdd} 22150.000n {vdd} 22152.000n {0} 24000.000n {0}
+ 24002.000n {vdd} 24150.000n {vdd} 24152.000n {0} 26000.000n {0} 26002.000n {vdd} 26150.000n {vdd}
+ 26152.000n {0} 28000.000n {0} 28002.000n {vdd} 28150.000n {vdd} 28152.000n {0} )
Rrst rst_drive rst 200
Vrst2 rst2_drive 0 PWL(
+ 0.000n {vdd} 12400.000n {vdd} 12402.000n {0} 13962.000n {0} 13964.000n {vdd} 14400.000n {vdd}
+ 14402.000n {0} 15962.000n {0} 15964.000n {vdd} 16400.000n {vdd} 16402.000n {0} 17962.000n {0}
+ 17964.000n {vdd} 18400.000n {vdd} 18402.000n {0} 19962.000n {0} 19964.000n {vdd} 20400.000n {vdd}
+ 20402.000n {0} 21962.000n {0} 21964.000n {vdd} 22400.000n {vdd} 22402.000n {0} 23962.000n {0}
+ 23964.000n {vdd} 24400.000n {vdd} 24402.000n {0} 25962.000n {0} 25964.000n {vdd} 26400.000n {vdd}
+ 26402.000n {0} 27962.000n {0} 27964.000n {vdd} 28400.000n {vdd} 28402.000n {0} )
Rrst2 rst2_drive rst2 200
Vshr shr_drive 0 PWL(
+ 0.000n {vdd} 12730.000n {vdd} 12732.000n {0} 14320.000n {0} 14322.000n {vdd} 14730.000n {vdd}
+ 14732.000n {0} 16320.000n {0} 16322.000n {vdd} 16730.000n {vdd} 16732.000n {0} 18320.000n {0}
+ 18322.000n {vdd} 18730.000n {vdd} 18732.000n {0} 20320.000n {0} 20322.000n {vdd} 20730.000n {vdd}
+ 20732.000n {0} 22320.000n {0} 22322.000n {vdd} 22730.000n {vdd} 22732.000n {0} 24320.000n {0}
+ 24322.000n {vdd} 24730.000n {vdd} 24732.000n {0} 26320.000n {0} 26322.000n {vdd} 26730.000n {vdd}
+ 26732.000n {0} 28320.000n {0} 28322.000n {vdd} 28730.000n {vdd} 28732.000n {0} )
Rshr shr_drive shr 200
Vshs shs_drive 0 PWL(
+ 0.000n {vdd} 12000.000n {vdd} 12002.000n {0} 12800.000n {0} 12802.000n {vdd} 13950.000n {vdd}
+ 13952.000n {0} 14800.000n {0} 14802.000n {vdd} 15950.000n {vdd} 15952.000n {0} 16800.000n {0}
+ 16802.000n {vdd} 17950.000n {vdd} 17952.000n {0} 18800.000n {0} 18802.000n {vdd} 19950.000n {vdd}
+ 19952.000n {0} 20800.000n {0} 20802.000n {vdd} 21950.000n {vdd} 21952.000n {0} 22800.000n {0}
+ 22802.000n {vdd} 23950.000n {vdd} 23952.000n {0} 24800.000n {0} 24802.000n {vdd} 25950.000n {vdd}
+ 25952.000n {0} 26800.000n {0} 26802.000n {vdd} 27950.000n {vdd} 27952.000n {0} 28800.000n {0}
+ 28802.000n {vdd} 29950.000n {vdd} 29952.000n {0} )
Rshs shs_drive shs 200
* electrons collected: charge leaves IN
Idet in 0 PWL(
+ 0.000n 0 14760.000n 0 14762.000n 8.33333333e-07 14778.000n 8.33333333e-07 14780.000n 0 16760.000n 0
+ 16762.000n 2.5e-06 16778.000n 2.5e-06 16780.000n 0 18760.000n 0 18762.000n 8.33333333e-07 18778.000n 8.33333333e-07
+ 18780.000n 0 20760.000n 0 20762.000n 8.33333333e-06 20778.000n 8.33333333e-06 20780.000n 0 22760.000n 0
+ 22762.000n 8.33333333e-06 22778.000n 8.33333333e-06 22780.000n 0 26760.000n 0 26762.000n 8.33333333e-07 26778.000n 8.33333333e-07
+ 26780.000n 0 28760.000n 0 28762.000n 8.33333333e-07 28778.000n 8.33333333e-07 28780.000n 0 )
.param tstop=30.5000u
