* transfer_high: phases and detector charge, written by benches/patterns/make_patterns.py
Vrange range_drive 0 {vdd}
Rrange range_drive range 200
Vrst rst_drive 0 PWL(
+ 0.000n {vdd} 12150.000n {vdd} 12152.000n {0} 14000.000n {0} 14002.000n {vdd} 14150.000n {vdd}
+ 14152.000n {0} 16000.000n {0} 16002.000n {vdd} 16150.000n {vdd} 16152.000n {0} 18000.000n {0}
+ 18002.000n {vdd} 18150.000n {vdd} 18152.000n {0} 20000.000n {0} 20002.000n {vdd} 20150.000n {vdd}
+ 20152.000n {0} 22000.000n {0} 22002.000n {vdd} 22150.000n {vdd} 22152.000n {0} 24000.000n {0}
+ 24002.000n {vdd} 24150.000n {vdd} 24152.000n {0} 26000.000n {0} 26002.000n {vdd} 26150.000n {vdd}
+ 26152.000n {0} 28000.000n {0} 28002.000n {vdd} 28150.000n {vdd} 28152.000n {0} 30000.000n {0}
+ 30002.000n {vdd} 30150.000n {vdd} 30152.000n {0} 32000.000n {0} 32002.000n {vdd} 32150.000n {vdd}
+ 32152.000n {0} 34000.000n {0} 34002.000n {vdd} 34150.000n {vdd} 34152.000n {0} 36000.000n {0}
+ 36002.000n {vdd} 36150.000n {vdd} 36152.000n {0} )
Rrst rst_drive rst 200
Vrst2 rst2_drive 0 PWL(
+ 0.000n {vdd} 12400.000n {vdd} 12402.000n {0} 13962.000n {0} 13964.000n {vdd} 14400.000n {vdd}
+ 14402.000n {0} 15962.000n {0} 15964.000n {vdd} 16400.000n {vdd} 16402.000n {0} 17962.000n {0}
+ 17964.000n {vdd} 18400.000n {vdd} 18402.000n {0} 19962.000n {0} 19964.000n {vdd} 20400.000n {vdd}
+ 20402.000n {0} 21962.000n {0} 21964.000n {vdd} 22400.000n {vdd} 22402.000n {0} 23962.000n {0}
+ 23964.000n {vdd} 24400.000n {vdd} 24402.000n {0} 25962.000n {0} 25964.000n {vdd} 26400.000n {vdd}
+ 26402.000n {0} 27962.000n {0} 27964.000n {vdd} 28400.000n {vdd} 28402.000n {0} 29962.000n {0}
+ 29964.000n {vdd} 30400.000n {vdd} 30402.000n {0} 31962.000n {0} 31964.000n {vdd} 32400.000n {vdd}
+ 32402.000n {0} 33962.000n {0} 33964.000n {vdd} 34400.000n {vdd} 34402.000n {0} 35962.000n {0}
+ 35964.000n {vdd} 36400.000n {vdd} 36402.000n {0} )
Rrst2 rst2_drive rst2 200
Vshr shr_drive 0 PWL(
+ 0.000n {vdd} 12730.000n {vdd} 12732.000n {0} 14320.000n {0} 14322.000n {vdd} 14730.000n {vdd}
+ 14732.000n {0} 16320.000n {0} 16322.000n {vdd} 16730.000n {vdd} 16732.000n {0} 18320.000n {0}
+ 18322.000n {vdd} 18730.000n {vdd} 18732.000n {0} 20320.000n {0} 20322.000n {vdd} 20730.000n {vdd}
+ 20732.000n {0} 22320.000n {0} 22322.000n {vdd} 22730.000n {vdd} 22732.000n {0} 24320.000n {0}
+ 24322.000n {vdd} 24730.000n {vdd} 24732.000n {0} 26320.000n {0} 26322.000n {vdd} 26730.000n {vdd}
+ 26732.000n {0} 28320.000n {0} 28322.000n {vdd} 28730.000n {vdd} 28732.000n {0} 30320.000n {0}
+ 30322.000n {vdd} 30730.000n {vdd} 30732.000n {0} 32320.000n {0} 32322.000n {vdd} 32730.000n {vdd}
+ 32732.000n {0} 34320.000n {0} 34322.000n {vdd} 34730.000n {vdd} 34732.000n {0} 36320.000n {0}
+ 36322.000n {vdd} 36730.000n {vdd} 36732.000n {0} )
Rshr shr_drive shr 200
Vshs shs_drive 0 PWL(
+ 0.000n {vdd} 12000.000n {vdd} 12002.000n {0} 12800.000n {0} 12802.000n {vdd} 13950.000n {vdd}
+ 13952.000n {0} 14800.000n {0} 14802.000n {vdd} 15950.000n {vdd} 15952.000n {0} 16800.000n {0}
+ 16802.000n {vdd} 17950.000n {vdd} 17952.000n {0} 18800.000n {0} 18802.000n {vdd} 19950.000n {vdd}
+ 19952.000n {0} 20800.000n {0} 20802.000n {vdd} 21950.000n {vdd} 21952.000n {0} 22800.000n {0}
+ 22802.000n {vdd} 23950.000n {vdd} 23952.000n {0} 24800.000n {0} 24802.000n {vdd} 25950.000n {vdd}
+ 25952.000n {0} 26800.000n {0} 26802.000n {vdd} 27950.000n {vdd} 27952.000n {0} 28800.000n {0}
+ 28802.000n {vdd} 29950.000n {vdd} 29952.000n {0} 30800.000n {0} 30802.000n {vdd} 31950.000n {vdd}
+ 31952.000n {0} 32800.000n {0} 32802.000n {vdd} 33950.000n {vdd} 33952.000n {0} 34800.000n {0}
+ 34802.000n {vdd} 35950.000n {vdd} 35952.000n {0} 36800.000n {0} 36802.000n {vdd} 37950.000n {vdd}
+ 37952.000n {0} )
Rshs shs_drive shs 200
* electrons collected: charge leaves IN
Idet in 0 PWL(
+ 0.000n 0 14760.000n 0 14762.000n 8.33333333e-08 14778.000n 8.33333333e-08 14780.000n 0 16760.000n 0
+ 16762.000n 1.66666667e-07 16778.000n 1.66666667e-07 16780.000n 0 18760.000n 0 18762.000n 2.5e-07 18778.000n 2.5e-07
+ 18780.000n 0 20760.000n 0 20762.000n 3.33333333e-07 20778.000n 3.33333333e-07 20780.000n 0 22760.000n 0
+ 22762.000n 4.16666667e-07 22778.000n 4.16666667e-07 22780.000n 0 24760.000n 0 24762.000n 5e-07 24778.000n 5e-07
+ 24780.000n 0 26760.000n 0 26762.000n 5.83333333e-07 26778.000n 5.83333333e-07 26780.000n 0 28760.000n 0
+ 28762.000n 6.66666667e-07 28778.000n 6.66666667e-07 28780.000n 0 30760.000n 0 30762.000n 7.5e-07 30778.000n 7.5e-07
+ 30780.000n 0 32760.000n 0 32762.000n 8.33333333e-07 32778.000n 8.33333333e-07 32780.000n 0 34760.000n 0
+ 34762.000n 8.33333333e-09 34778.000n 8.33333333e-09 34780.000n 0 36760.000n 0 36762.000n 2.5e-08 36778.000n 2.5e-08
+ 36780.000n 0 )
.param tstop=38.5000u
