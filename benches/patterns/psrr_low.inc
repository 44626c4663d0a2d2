* psrr_low: phases and detector charge, written by benches/patterns/make_patterns.py
Vrange range_drive 0 0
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
+ 36002.000n {vdd} 36150.000n {vdd} 36152.000n {0} 38000.000n {0} 38002.000n {vdd} 38150.000n {vdd}
+ 38152.000n {0} 40000.000n {0} 40002.000n {vdd} 40150.000n {vdd} 40152.000n {0} 42000.000n {0}
+ 42002.000n {vdd} 42150.000n {vdd} 42152.000n {0} 44000.000n {0} 44002.000n {vdd} 44150.000n {vdd}
+ 44152.000n {0} 46000.000n {0} 46002.000n {vdd} 46150.000n {vdd} 46152.000n {0} 48000.000n {0}
+ 48002.000n {vdd} 48150.000n {vdd} 48152.000n {0} 50000.000n {0} 50002.000n {vdd} 50150.000n {vdd}
+ 50152.000n {0} 52000.000n {0} 52002.000n {vdd} 52150.000n {vdd} 52152.000n {0} 54000.000n {0}
+ 54002.000n {vdd} 54150.000n {vdd} 54152.000n {0} 56000.000n {0} 56002.000n {vdd} 56150.000n {vdd}
+ 56152.000n {0} 58000.000n {0} 58002.000n {vdd} 58150.000n {vdd} 58152.000n {0} 60000.000n {0}
+ 60002.000n {vdd} 60150.000n {vdd} 60152.000n {0} 62000.000n {0} 62002.000n {vdd} 62150.000n {vdd}
+ 62152.000n {0} 64000.000n {0} 64002.000n {vdd} 64150.000n {vdd} 64152.000n {0} 66000.000n {0}
+ 66002.000n {vdd} 66150.000n {vdd} 66152.000n {0} 68000.000n {0} 68002.000n {vdd} 68150.000n {vdd}
+ 68152.000n {0} 70000.000n {0} 70002.000n {vdd} 70150.000n {vdd} 70152.000n {0} 72000.000n {0}
+ 72002.000n {vdd} 72150.000n {vdd} 72152.000n {0} 74000.000n {0} 74002.000n {vdd} 74150.000n {vdd}
+ 74152.000n {0} 76000.000n {0} 76002.000n {vdd} 76150.000n {vdd} 76152.000n {0} 78000.000n {0}
+ 78002.000n {vdd} 78150.000n {vdd} 78152.000n {0} 80000.000n {0} 80002.000n {vdd} 80150.000n {vdd}
+ 80152.000n {0} 82000.000n {0} 82002.000n {vdd} 82150.000n {vdd} 82152.000n {0} 84000.000n {0}
+ 84002.000n {vdd} 84150.000n {vdd} 84152.000n {0} 86000.000n {0} 86002.000n {vdd} 86150.000n {vdd}
+ 86152.000n {0} 88000.000n {0} 88002.000n {vdd} 88150.000n {vdd} 88152.000n {0} 90000.000n {0}
+ 90002.000n {vdd} 90150.000n {vdd} 90152.000n {0} 92000.000n {0} 92002.000n {vdd} 92150.000n {vdd}
+ 92152.000n {0} 94000.000n {0} 94002.000n {vdd} 94150.000n {vdd} 94152.000n {0} 96000.000n {0}
+ 96002.000n {vdd} 96150.000n {vdd} 96152.000n {0} 98000.000n {0} 98002.000n {vdd} 98150.000n {vdd}
+ 98152.000n {0} 100000.000n {0} 100002.000n {vdd} 100150.000n {vdd} 100152.000n {0} 102000.000n {0}
+ 102002.000n {vdd} 102150.000n {vdd} 102152.000n {0} 104000.000n {0} 104002.000n {vdd} 104150.000n {vdd}
+ 104152.000n {0} 106000.000n {0} 106002.000n {vdd} 106150.000n {vdd} 106152.000n {0} 108000.000n {0}
+ 108002.000n {vdd} 108150.000n {vdd} 108152.000n {0} 110000.000n {0} 110002.000n {vdd} 110150.000n {vdd}
+ 110152.000n {0} )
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
+ 35964.000n {vdd} 36400.000n {vdd} 36402.000n {0} 37962.000n {0} 37964.000n {vdd} 38400.000n {vdd}
+ 38402.000n {0} 39962.000n {0} 39964.000n {vdd} 40400.000n {vdd} 40402.000n {0} 41962.000n {0}
+ 41964.000n {vdd} 42400.000n {vdd} 42402.000n {0} 43962.000n {0} 43964.000n {vdd} 44400.000n {vdd}
+ 44402.000n {0} 45962.000n {0} 45964.000n {vdd} 46400.000n {vdd} 46402.000n {0} 47962.000n {0}
+ 47964.000n {vdd} 48400.000n {vdd} 48402.000n {0} 49962.000n {0} 49964.000n {vdd} 50400.000n {vdd}
+ 50402.000n {0} 51962.000n {0} 51964.000n {vdd} 52400.000n {vdd} 52402.000n {0} 53962.000n {0}
+ 53964.000n {vdd} 54400.000n {vdd} 54402.000n {0} 55962.000n {0} 55964.000n {vdd} 56400.000n {vdd}
+ 56402.000n {0} 57962.000n {0} 57964.000n {vdd} 58400.000n {vdd} 58402.000n {0} 59962.000n {0}
+ 59964.000n {vdd} 60400.000n {vdd} 60402.000n {0} 61962.000n {0} 61964.000n {vdd} 62400.000n {vdd}
+ 62402.000n {0} 63962.000n {0} 63964.000n {vdd} 64400.000n {vdd} 64402.000n {0} 65962.000n {0}
+ 65964.000n {vdd} 66400.000n {vdd} 66402.000n {0} 67962.000n {0} 67964.000n {vdd} 68400.000n {vdd}
+ 68402.000n {0} 69962.000n {0} 69964.000n {vdd} 70400.000n {vdd} 70402.000n {0} 71962.000n {0}
+ 71964.000n {vdd} 72400.000n {vdd} 72402.000n {0} 73962.000n {0} 73964.000n {vdd} 74400.000n {vdd}
+ 74402.000n {0} 75962.000n {0} 75964.000n {vdd} 76400.000n {vdd} 76402.000n {0} 77962.000n {0}
+ 77964.000n {vdd} 78400.000n {vdd} 78402.000n {0} 79962.000n {0} 79964.000n {vdd} 80400.000n {vdd}
+ 80402.000n {0} 81962.000n {0} 81964.000n {vdd} 82400.000n {vdd} 82402.000n {0} 83962.000n {0}
+ 83964.000n {vdd} 84400.000n {vdd} 84402.000n {0} 85962.000n {0} 85964.000n {vdd} 86400.000n {vdd}
+ 86402.000n {0} 87962.000n {0} 87964.000n {vdd} 88400.000n {vdd} 88402.000n {0} 89962.000n {0}
+ 89964.000n {vdd} 90400.000n {vdd} 90402.000n {0} 91962.000n {0} 91964.000n {vdd} 92400.000n {vdd}
+ 92402.000n {0} 93962.000n {0} 93964.000n {vdd} 94400.000n {vdd} 94402.000n {0} 95962.000n {0}
+ 95964.000n {vdd} 96400.000n {vdd} 96402.000n {0} 97962.000n {0} 97964.000n {vdd} 98400.000n {vdd}
+ 98402.000n {0} 99962.000n {0} 99964.000n {vdd} 100400.000n {vdd} 100402.000n {0} 101962.000n {0}
+ 101964.000n {vdd} 102400.000n {vdd} 102402.000n {0} 103962.000n {0} 103964.000n {vdd} 104400.000n {vdd}
+ 104402.000n {0} 105962.000n {0} 105964.000n {vdd} 106400.000n {vdd} 106402.000n {0} 107962.000n {0}
+ 107964.000n {vdd} 108400.000n {vdd} 108402.000n {0} 109962.000n {0} 109964.000n {vdd} 110400.000n {vdd}
+ 110402.000n {0} )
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
+ 36322.000n {vdd} 36730.000n {vdd} 36732.000n {0} 38320.000n {0} 38322.000n {vdd} 38730.000n {vdd}
+ 38732.000n {0} 40320.000n {0} 40322.000n {vdd} 40730.000n {vdd} 40732.000n {0} 42320.000n {0}
+ 42322.000n {vdd} 42730.000n {vdd} 42732.000n {0} 44320.000n {0} 44322.000n {vdd} 44730.000n {vdd}
+ 44732.000n {0} 46320.000n {0} 46322.000n {vdd} 46730.000n {vdd} 46732.000n {0} 48320.000n {0}
+ 48322.000n {vdd} 48730.000n {vdd} 48732.000n {0} 50320.000n {0} 50322.000n {vdd} 50730.000n {vdd}
+ 50732.000n {0} 52320.000n {0} 52322.000n {vdd} 52730.000n {vdd} 52732.000n {0} 54320.000n {0}
+ 54322.000n {vdd} 54730.000n {vdd} 54732.000n {0} 56320.000n {0} 56322.000n {vdd} 56730.000n {vdd}
+ 56732.000n {0} 58320.000n {0} 58322.000n {vdd} 58730.000n {vdd} 58732.000n {0} 60320.000n {0}
+ 60322.000n {vdd} 60730.000n {vdd} 60732.000n {0} 62320.000n {0} 62322.000n {vdd} 62730.000n {vdd}
+ 62732.000n {0} 64320.000n {0} 64322.000n {vdd} 64730.000n {vdd} 64732.000n {0} 66320.000n {0}
+ 66322.000n {vdd} 66730.000n {vdd} 66732.000n {0} 68320.000n {0} 68322.000n {vdd} 68730.000n {vdd}
+ 68732.000n {0} 70320.000n {0} 70322.000n {vdd} 70730.000n {vdd} 70732.000n {0} 72320.000n {0}
+ 72322.000n {vdd} 72730.000n {vdd} 72732.000n {0} 74320.000n {0} 74322.000n {vdd} 74730.000n {vdd}
+ 74732.000n {0} 76320.000n {0} 76322.000n {vdd} 76730.000n {vdd} 76732.000n {0} 78320.000n {0}
+ 78322.000n {vdd} 78730.000n {vdd} 78732.000n {0} 80320.000n {0} 80322.000n {vdd} 80730.000n {vdd}
+ 80732.000n {0} 82320.000n {0} 82322.000n {vdd} 82730.000n {vdd} 82732.000n {0} 84320.000n {0}
+ 84322.000n {vdd} 84730.000n {vdd} 84732.000n {0} 86320.000n {0} 86322.000n {vdd} 86730.000n {vdd}
+ 86732.000n {0} 88320.000n {0} 88322.000n {vdd} 88730.000n {vdd} 88732.000n {0} 90320.000n {0}
+ 90322.000n {vdd} 90730.000n {vdd} 90732.000n {0} 92320.000n {0} 92322.000n {vdd} 92730.000n {vdd}
+ 92732.000n {0} 94320.000n {0} 94322.000n {vdd} 94730.000n {vdd} 94732.000n {0} 96320.000n {0}
+ 96322.000n {vdd} 96730.000n {vdd} 96732.000n {0} 98320.000n {0} 98322.000n {vdd} 98730.000n {vdd}
+ 98732.000n {0} 100320.000n {0} 100322.000n {vdd} 100730.000n {vdd} 100732.000n {0} 102320.000n {0}
+ 102322.000n {vdd} 102730.000n {vdd} 102732.000n {0} 104320.000n {0} 104322.000n {vdd} 104730.000n {vdd}
+ 104732.000n {0} 106320.000n {0} 106322.000n {vdd} 106730.000n {vdd} 106732.000n {0} 108320.000n {0}
+ 108322.000n {vdd} 108730.000n {vdd} 108732.000n {0} 110320.000n {0} 110322.000n {vdd} 110730.000n {vdd}
+ 110732.000n {0} )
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
+ 37952.000n {0} 38800.000n {0} 38802.000n {vdd} 39950.000n {vdd} 39952.000n {0} 40800.000n {0}
+ 40802.000n {vdd} 41950.000n {vdd} 41952.000n {0} 42800.000n {0} 42802.000n {vdd} 43950.000n {vdd}
+ 43952.000n {0} 44800.000n {0} 44802.000n {vdd} 45950.000n {vdd} 45952.000n {0} 46800.000n {0}
+ 46802.000n {vdd} 47950.000n {vdd} 47952.000n {0} 48800.000n {0} 48802.000n {vdd} 49950.000n {vdd}
+ 49952.000n {0} 50800.000n {0} 50802.000n {vdd} 51950.000n {vdd} 51952.000n {0} 52800.000n {0}
+ 52802.000n {vdd} 53950.000n {vdd} 53952.000n {0} 54800.000n {0} 54802.000n {vdd} 55950.000n {vdd}
+ 55952.000n {0} 56800.000n {0} 56802.000n {vdd} 57950.000n {vdd} 57952.000n {0} 58800.000n {0}
+ 58802.000n {vdd} 59950.000n {vdd} 59952.000n {0} 60800.000n {0} 60802.000n {vdd} 61950.000n {vdd}
+ 61952.000n {0} 62800.000n {0} 62802.000n {vdd} 63950.000n {vdd} 63952.000n {0} 64800.000n {0}
+ 64802.000n {vdd} 65950.000n {vdd} 65952.000n {0} 66800.000n {0} 66802.000n {vdd} 67950.000n {vdd}
+ 67952.000n {0} 68800.000n {0} 68802.000n {vdd} 69950.000n {vdd} 69952.000n {0} 70800.000n {0}
+ 70802.000n {vdd} 71950.000n {vdd} 71952.000n {0} 72800.000n {0} 72802.000n {vdd} 73950.000n {vdd}
+ 73952.000n {0} 74800.000n {0} 74802.000n {vdd} 75950.000n {vdd} 75952.000n {0} 76800.000n {0}
+ 76802.000n {vdd} 77950.000n {vdd} 77952.000n {0} 78800.000n {0} 78802.000n {vdd} 79950.000n {vdd}
+ 79952.000n {0} 80800.000n {0} 80802.000n {vdd} 81950.000n {vdd} 81952.000n {0} 82800.000n {0}
+ 82802.000n {vdd} 83950.000n {vdd} 83952.000n {0} 84800.000n {0} 84802.000n {vdd} 85950.000n {vdd}
+ 85952.000n {0} 86800.000n {0} 86802.000n {vdd} 87950.000n {vdd} 87952.000n {0} 88800.000n {0}
+ 88802.000n {vdd} 89950.000n {vdd} 89952.000n {0} 90800.000n {0} 90802.000n {vdd} 91950.000n {vdd}
+ 91952.000n {0} 92800.000n {0} 92802.000n {vdd} 93950.000n {vdd} 93952.000n {0} 94800.000n {0}
+ 94802.000n {vdd} 95950.000n {vdd} 95952.000n {0} 96800.000n {0} 96802.000n {vdd} 97950.000n {vdd}
+ 97952.000n {0} 98800.000n {0} 98802.000n {vdd} 99950.000n {vdd} 99952.000n {0} 100800.000n {0}
+ 100802.000n {vdd} 101950.000n {vdd} 101952.000n {0} 102800.000n {0} 102802.000n {vdd} 103950.000n {vdd}
+ 103952.000n {0} 104800.000n {0} 104802.000n {vdd} 105950.000n {vdd} 105952.000n {0} 106800.000n {0}
+ 106802.000n {vdd} 107950.000n {vdd} 107952.000n {0} 108800.000n {0} 108802.000n {vdd} 109950.000n {vdd}
+ 109952.000n {0} 110800.000n {0} 110802.000n {vdd} 111950.000n {vdd} 111952.000n {0} )
Rshs shs_drive shs 200
* electrons collected: charge leaves IN
Idet in 0 PWL(
+ 0.000n 0 12760.000n 0 12762.000n 4.16666667e-06 12778.000n 4.16666667e-06 12780.000n 0 14760.000n 0
+ 14762.000n 4.16666667e-06 14778.000n 4.16666667e-06 14780.000n 0 16760.000n 0 16762.000n 4.16666667e-06 16778.000n 4.16666667e-06
+ 16780.000n 0 18760.000n 0 18762.000n 4.16666667e-06 18778.000n 4.16666667e-06 18780.000n 0 20760.000n 0
+ 20762.000n 4.16666667e-06 20778.000n 4.16666667e-06 20780.000n 0 22760.000n 0 22762.000n 4.16666667e-06 22778.000n 4.16666667e-06
+ 22780.000n 0 24760.000n 0 24762.000n 4.16666667e-06 24778.000n 4.16666667e-06 24780.000n 0 26760.000n 0
+ 26762.000n 4.16666667e-06 26778.000n 4.16666667e-06 26780.000n 0 28760.000n 0 28762.000n 4.16666667e-06 28778.000n 4.16666667e-06
+ 28780.000n 0 30760.000n 0 30762.000n 4.16666667e-06 30778.000n 4.16666667e-06 30780.000n 0 32760.000n 0
+ 32762.000n 4.16666667e-06 32778.000n 4.16666667e-06 32780.000n 0 34760.000n 0 34762.000n 4.16666667e-06 34778.000n 4.16666667e-06
+ 34780.000n 0 36760.000n 0 36762.000n 4.16666667e-06 36778.000n 4.16666667e-06 36780.000n 0 38760.000n 0
+ 38762.000n 4.16666667e-06 38778.000n 4.16666667e-06 38780.000n 0 40760.000n 0 40762.000n 4.16666667e-06 40778.000n 4.16666667e-06
+ 40780.000n 0 42760.000n 0 42762.000n 4.16666667e-06 42778.000n 4.16666667e-06 42780.000n 0 44760.000n 0
+ 44762.000n 4.16666667e-06 44778.000n 4.16666667e-06 44780.000n 0 46760.000n 0 46762.000n 4.16666667e-06 46778.000n 4.16666667e-06
+ 46780.000n 0 48760.000n 0 48762.000n 4.16666667e-06 48778.000n 4.16666667e-06 48780.000n 0 50760.000n 0
+ 50762.000n 4.16666667e-06 50778.000n 4.16666667e-06 50780.000n 0 52760.000n 0 52762.000n 4.16666667e-06 52778.000n 4.16666667e-06
+ 52780.000n 0 54760.000n 0 54762.000n 4.16666667e-06 54778.000n 4.16666667e-06 54780.000n 0 56760.000n 0
+ 56762.000n 4.16666667e-06 56778.000n 4.16666667e-06 56780.000n 0 58760.000n 0 58762.000n 4.16666667e-06 58778.000n 4.16666667e-06
+ 58780.000n 0 60760.000n 0 60762.000n 4.16666667e-06 60778.000n 4.16666667e-06 60780.000n 0 62760.000n 0
+ 62762.000n 4.16666667e-06 62778.000n 4.16666667e-06 62780.000n 0 64760.000n 0 64762.000n 4.16666667e-06 64778.000n 4.16666667e-06
+ 64780.000n 0 66760.000n 0 66762.000n 4.16666667e-06 66778.000n 4.16666667e-06 66780.000n 0 68760.000n 0
+ 68762.000n 4.16666667e-06 68778.000n 4.16666667e-06 68780.000n 0 70760.000n 0 70762.000n 4.16666667e-06 70778.000n 4.16666667e-06
+ 70780.000n 0 72760.000n 0 72762.000n 4.16666667e-06 72778.000n 4.16666667e-06 72780.000n 0 74760.000n 0
+ 74762.000n 4.16666667e-06 74778.000n 4.16666667e-06 74780.000n 0 76760.000n 0 76762.000n 4.16666667e-06 76778.000n 4.16666667e-06
+ 76780.000n 0 78760.000n 0 78762.000n 4.16666667e-06 78778.000n 4.16666667e-06 78780.000n 0 80760.000n 0
+ 80762.000n 4.16666667e-06 80778.000n 4.16666667e-06 80780.000n 0 82760.000n 0 82762.000n 4.16666667e-06 82778.000n 4.16666667e-06
+ 82780.000n 0 84760.000n 0 84762.000n 4.16666667e-06 84778.000n 4.16666667e-06 84780.000n 0 86760.000n 0
+ 86762.000n 4.16666667e-06 86778.000n 4.16666667e-06 86780.000n 0 88760.000n 0 88762.000n 4.16666667e-06 88778.000n 4.16666667e-06
+ 88780.000n 0 90760.000n 0 90762.000n 4.16666667e-06 90778.000n 4.16666667e-06 90780.000n 0 92760.000n 0
+ 92762.000n 4.16666667e-06 92778.000n 4.16666667e-06 92780.000n 0 94760.000n 0 94762.000n 4.16666667e-06 94778.000n 4.16666667e-06
+ 94780.000n 0 96760.000n 0 96762.000n 4.16666667e-06 96778.000n 4.16666667e-06 96780.000n 0 98760.000n 0
+ 98762.000n 4.16666667e-06 98778.000n 4.16666667e-06 98780.000n 0 100760.000n 0 100762.000n 4.16666667e-06 100778.000n 4.16666667e-06
+ 100780.000n 0 102760.000n 0 102762.000n 4.16666667e-06 102778.000n 4.16666667e-06 102780.000n 0 104760.000n 0
+ 104762.000n 4.16666667e-06 104778.000n 4.16666667e-06 104780.000n 0 106760.000n 0 106762.000n 4.16666667e-06 106778.000n 4.16666667e-06
+ 106780.000n 0 108760.000n 0 108762.000n 4.16666667e-06 108778.000n 4.16666667e-06 108780.000n 0 110760.000n 0
+ 110762.000n 4.16666667e-06 110778.000n 4.16666667e-06 110780.000n 0 )
.param tstop=112.5000u
