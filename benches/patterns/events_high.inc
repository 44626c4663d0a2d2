* events_high: phases and detector charge, written by benches/patterns/make_patterns.py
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
+ 110152.000n {0} 112000.000n {0} 112002.000n {vdd} 112150.000n {vdd} 112152.000n {0} 114000.000n {0}
+ 114002.000n {vdd} 114150.000n {vdd} 114152.000n {0} 116000.000n {0} 116002.000n {vdd} 116150.000n {vdd}
+ 116152.000n {0} 118000.000n {0} 118002.000n {vdd} 118150.000n {vdd} 118152.000n {0} 120000.000n {0}
+ 120002.000n {vdd} 120150.000n {vdd} 120152.000n {0} 122000.000n {0} 122002.000n {vdd} 122150.000n {vdd}
+ 122152.000n {0} 124000.000n {0} 124002.000n {vdd} 124150.000n {vdd} 124152.000n {0} 126000.000n {0}
+ 126002.000n {vdd} 126150.000n {vdd} 126152.000n {0} 128000.000n {0} 128002.000n {vdd} 128150.000n {vdd}
+ 128152.000n {0} 130000.000n {0} 130002.000n {vdd} 130150.000n {vdd} 130152.000n {0} 132000.000n {0}
+ 132002.000n {vdd} 132150.000n {vdd} 132152.000n {0} 134000.000n {0} 134002.000n {vdd} 134150.000n {vdd}
+ 134152.000n {0} 136000.000n {0} 136002.000n {vdd} 136150.000n {vdd} 136152.000n {0} 138000.000n {0}
+ 138002.000n {vdd} 138150.000n {vdd} 138152.000n {0} 140000.000n {0} 140002.000n {vdd} 140150.000n {vdd}
+ 140152.000n {0} 142000.000n {0} 142002.000n {vdd} 142150.000n {vdd} 142152.000n {0} 144000.000n {0}
+ 144002.000n {vdd} 144150.000n {vdd} 144152.000n {0} 146000.000n {0} 146002.000n {vdd} 146150.000n {vdd}
+ 146152.000n {0} 148000.000n {0} 148002.000n {vdd} 148150.000n {vdd} 148152.000n {0} 150000.000n {0}
+ 150002.000n {vdd} 150150.000n {vdd} 150152.000n {0} 152000.000n {0} 152002.000n {vdd} 152150.000n {vdd}
+ 152152.000n {0} 154000.000n {0} 154002.000n {vdd} 154150.000n {vdd} 154152.000n {0} 156000.000n {0}
+ 156002.000n {vdd} 156150.000n {vdd} 156152.000n {0} 158000.000n {0} 158002.000n {vdd} 158150.000n {vdd}
+ 158152.000n {0} 160000.000n {0} 160002.000n {vdd} 160150.000n {vdd} 160152.000n {0} 162000.000n {0}
+ 162002.000n {vdd} 162150.000n {vdd} 162152.000n {0} 164000.000n {0} 164002.000n {vdd} 164150.000n {vdd}
+ 164152.000n {0} 166000.000n {0} 166002.000n {vdd} 166150.000n {vdd} 166152.000n {0} 168000.000n {0}
+ 168002.000n {vdd} 168150.000n {vdd} 168152.000n {0} 170000.000n {0} 170002.000n {vdd} 170150.000n {vdd}
+ 170152.000n {0} 172000.000n {0} 172002.000n {vdd} 172150.000n {vdd} 172152.000n {0} 174000.000n {0}
+ 174002.000n {vdd} 174150.000n {vdd} 174152.000n {0} 176000.000n {0} 176002.000n {vdd} 176150.000n {vdd}
+ 176152.000n {0} 178000.000n {0} 178002.000n {vdd} 178150.000n {vdd} 178152.000n {0} 180000.000n {0}
+ 180002.000n {vdd} 180150.000n {vdd} 180152.000n {0} 182000.000n {0} 182002.000n {vdd} 182150.000n {vdd}
+ 182152.000n {0} 184000.000n {0} 184002.000n {vdd} 184150.000n {vdd} 184152.000n {0} 186000.000n {0}
+ 186002.000n {vdd} 186150.000n {vdd} 186152.000n {0} 188000.000n {0} 188002.000n {vdd} 188150.000n {vdd}
+ 188152.000n {0} 190000.000n {0} 190002.000n {vdd} 190150.000n {vdd} 190152.000n {0} 192000.000n {0}
+ 192002.000n {vdd} 192150.000n {vdd} 192152.000n {0} 194000.000n {0} 194002.000n {vdd} 194150.000n {vdd}
+ 194152.000n {0} 196000.000n {0} 196002.000n {vdd} 196150.000n {vdd} 196152.000n {0} 198000.000n {0}
+ 198002.000n {vdd} 198150.000n {vdd} 198152.000n {0} 200000.000n {0} 200002.000n {vdd} 200150.000n {vdd}
+ 200152.000n {0} 202000.000n {0} 202002.000n {vdd} 202150.000n {vdd} 202152.000n {0} 204000.000n {0}
+ 204002.000n {vdd} 204150.000n {vdd} 204152.000n {0} 206000.000n {0} 206002.000n {vdd} 206150.000n {vdd}
+ 206152.000n {0} 208000.000n {0} 208002.000n {vdd} 208150.000n {vdd} 208152.000n {0} 210000.000n {0}
+ 210002.000n {vdd} 210150.000n {vdd} 210152.000n {0} 212000.000n {0} 212002.000n {vdd} 212150.000n {vdd}
+ 212152.000n {0} 214000.000n {0} 214002.000n {vdd} 214150.000n {vdd} 214152.000n {0} 216000.000n {0}
+ 216002.000n {vdd} 216150.000n {vdd} 216152.000n {0} 220000.000n {0} 220002.000n {vdd} 220150.000n {vdd}
+ 220152.000n {0} 226000.000n {0} 226002.000n {vdd} 226150.000n {vdd} 226152.000n {0} 228000.000n {0}
+ 228002.000n {vdd} 228150.000n {vdd} 228152.000n {0} 233000.000n {0} 233002.000n {vdd} 233150.000n {vdd}
+ 233152.000n {0} )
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
+ 110402.000n {0} 111962.000n {0} 111964.000n {vdd} 112400.000n {vdd} 112402.000n {0} 113962.000n {0}
+ 113964.000n {vdd} 114400.000n {vdd} 114402.000n {0} 115962.000n {0} 115964.000n {vdd} 116400.000n {vdd}
+ 116402.000n {0} 117962.000n {0} 117964.000n {vdd} 118400.000n {vdd} 118402.000n {0} 119962.000n {0}
+ 119964.000n {vdd} 120400.000n {vdd} 120402.000n {0} 121962.000n {0} 121964.000n {vdd} 122400.000n {vdd}
+ 122402.000n {0} 123962.000n {0} 123964.000n {vdd} 124400.000n {vdd} 124402.000n {0} 125962.000n {0}
+ 125964.000n {vdd} 126400.000n {vdd} 126402.000n {0} 127962.000n {0} 127964.000n {vdd} 128400.000n {vdd}
+ 128402.000n {0} 129962.000n {0} 129964.000n {vdd} 130400.000n {vdd} 130402.000n {0} 131962.000n {0}
+ 131964.000n {vdd} 132400.000n {vdd} 132402.000n {0} 133962.000n {0} 133964.000n {vdd} 134400.000n {vdd}
+ 134402.000n {0} 135962.000n {0} 135964.000n {vdd} 136400.000n {vdd} 136402.000n {0} 137962.000n {0}
+ 137964.000n {vdd} 138400.000n {vdd} 138402.000n {0} 139962.000n {0} 139964.000n {vdd} 140400.000n {vdd}
+ 140402.000n {0} 141962.000n {0} 141964.000n {vdd} 142400.000n {vdd} 142402.000n {0} 143962.000n {0}
+ 143964.000n {vdd} 144400.000n {vdd} 144402.000n {0} 145962.000n {0} 145964.000n {vdd} 146400.000n {vdd}
+ 146402.000n {0} 147962.000n {0} 147964.000n {vdd} 148400.000n {vdd} 148402.000n {0} 149962.000n {0}
+ 149964.000n {vdd} 150400.000n {vdd} 150402.000n {0} 151962.000n {0} 151964.000n {vdd} 152400.000n {vdd}
+ 152402.000n {0} 153962.000n {0} 153964.000n {vdd} 154400.000n {vdd} 154402.000n {0} 155962.000n {0}
+ 155964.000n {vdd} 156400.000n {vdd} 156402.000n {0} 157962.000n {0} 157964.000n {vdd} 158400.000n {vdd}
+ 158402.000n {0} 159962.000n {0} 159964.000n {vdd} 160400.000n {vdd} 160402.000n {0} 161962.000n {0}
+ 161964.000n {vdd} 162400.000n {vdd} 162402.000n {0} 163962.000n {0} 163964.000n {vdd} 164400.000n {vdd}
+ 164402.000n {0} 165962.000n {0} 165964.000n {vdd} 166400.000n {vdd} 166402.000n {0} 167962.000n {0}
+ 167964.000n {vdd} 168400.000n {vdd} 168402.000n {0} 169962.000n {0} 169964.000n {vdd} 170400.000n {vdd}
+ 170402.000n {0} 171962.000n {0} 171964.000n {vdd} 172400.000n {vdd} 172402.000n {0} 173962.000n {0}
+ 173964.000n {vdd} 174400.000n {vdd} 174402.000n {0} 175962.000n {0} 175964.000n {vdd} 176400.000n {vdd}
+ 176402.000n {0} 177962.000n {0} 177964.000n {vdd} 178400.000n {vdd} 178402.000n {0} 179962.000n {0}
+ 179964.000n {vdd} 180400.000n {vdd} 180402.000n {0} 181962.000n {0} 181964.000n {vdd} 182400.000n {vdd}
+ 182402.000n {0} 183962.000n {0} 183964.000n {vdd} 184400.000n {vdd} 184402.000n {0} 185962.000n {0}
+ 185964.000n {vdd} 186400.000n {vdd} 186402.000n {0} 187962.000n {0} 187964.000n {vdd} 188400.000n {vdd}
+ 188402.000n {0} 189962.000n {0} 189964.000n {vdd} 190400.000n {vdd} 190402.000n {0} 191962.000n {0}
+ 191964.000n {vdd} 192400.000n {vdd} 192402.000n {0} 193962.000n {0} 193964.000n {vdd} 194400.000n {vdd}
+ 194402.000n {0} 195962.000n {0} 195964.000n {vdd} 196400.000n {vdd} 196402.000n {0} 197962.000n {0}
+ 197964.000n {vdd} 198400.000n {vdd} 198402.000n {0} 199962.000n {0} 199964.000n {vdd} 200400.000n {vdd}
+ 200402.000n {0} 201962.000n {0} 201964.000n {vdd} 202400.000n {vdd} 202402.000n {0} 203962.000n {0}
+ 203964.000n {vdd} 204400.000n {vdd} 204402.000n {0} 205962.000n {0} 205964.000n {vdd} 206400.000n {vdd}
+ 206402.000n {0} 207962.000n {0} 207964.000n {vdd} 208400.000n {vdd} 208402.000n {0} 209962.000n {0}
+ 209964.000n {vdd} 210400.000n {vdd} 210402.000n {0} 211962.000n {0} 211964.000n {vdd} 212400.000n {vdd}
+ 212402.000n {0} 213962.000n {0} 213964.000n {vdd} 214400.000n {vdd} 214402.000n {0} 215962.000n {0}
+ 215964.000n {vdd} 216400.000n {vdd} 216402.000n {0} 219962.000n {0} 219964.000n {vdd} 220400.000n {vdd}
+ 220402.000n {0} 225962.000n {0} 225964.000n {vdd} 226400.000n {vdd} 226402.000n {0} 227962.000n {0}
+ 227964.000n {vdd} 228400.000n {vdd} 228402.000n {0} 232962.000n {0} 232964.000n {vdd} 233400.000n {vdd}
+ 233402.000n {0} )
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
+ 110732.000n {0} 112320.000n {0} 112322.000n {vdd} 112730.000n {vdd} 112732.000n {0} 114320.000n {0}
+ 114322.000n {vdd} 114730.000n {vdd} 114732.000n {0} 116320.000n {0} 116322.000n {vdd} 116730.000n {vdd}
+ 116732.000n {0} 118320.000n {0} 118322.000n {vdd} 118730.000n {vdd} 118732.000n {0} 120320.000n {0}
+ 120322.000n {vdd} 120730.000n {vdd} 120732.000n {0} 122320.000n {0} 122322.000n {vdd} 122730.000n {vdd}
+ 122732.000n {0} 124320.000n {0} 124322.000n {vdd} 124730.000n {vdd} 124732.000n {0} 126320.000n {0}
+ 126322.000n {vdd} 126730.000n {vdd} 126732.000n {0} 128320.000n {0} 128322.000n {vdd} 128730.000n {vdd}
+ 128732.000n {0} 130320.000n {0} 130322.000n {vdd} 130730.000n {vdd} 130732.000n {0} 132320.000n {0}
+ 132322.000n {vdd} 132730.000n {vdd} 132732.000n {0} 134320.000n {0} 134322.000n {vdd} 134730.000n {vdd}
+ 134732.000n {0} 136320.000n {0} 136322.000n {vdd} 136730.000n {vdd} 136732.000n {0} 138320.000n {0}
+ 138322.000n {vdd} 138730.000n {vdd} 138732.000n {0} 140320.000n {0} 140322.000n {vdd} 140730.000n {vdd}
+ 140732.000n {0} 142320.000n {0} 142322.000n {vdd} 142730.000n {vdd} 142732.000n {0} 144320.000n {0}
+ 144322.000n {vdd} 144730.000n {vdd} 144732.000n {0} 146320.000n {0} 146322.000n {vdd} 146730.000n {vdd}
+ 146732.000n {0} 148320.000n {0} 148322.000n {vdd} 148730.000n {vdd} 148732.000n {0} 150320.000n {0}
+ 150322.000n {vdd} 150730.000n {vdd} 150732.000n {0} 152320.000n {0} 152322.000n {vdd} 152730.000n {vdd}
+ 152732.000n {0} 154320.000n {0} 154322.000n {vdd} 154730.000n {vdd} 154732.000n {0} 156320.000n {0}
+ 156322.000n {vdd} 156730.000n {vdd} 156732.000n {0} 158320.000n {0} 158322.000n {vdd} 158730.000n {vdd}
+ 158732.000n {0} 160320.000n {0} 160322.000n {vdd} 160730.000n {vdd} 160732.000n {0} 162320.000n {0}
+ 162322.000n {vdd} 162730.000n {vdd} 162732.000n {0} 164320.000n {0} 164322.000n {vdd} 164730.000n {vdd}
+ 164732.000n {0} 166320.000n {0} 166322.000n {vdd} 166730.000n {vdd} 166732.000n {0} 168320.000n {0}
+ 168322.000n {vdd} 168730.000n {vdd} 168732.000n {0} 170320.000n {0} 170322.000n {vdd} 170730.000n {vdd}
+ 170732.000n {0} 172320.000n {0} 172322.000n {vdd} 172730.000n {vdd} 172732.000n {0} 174320.000n {0}
+ 174322.000n {vdd} 174730.000n {vdd} 174732.000n {0} 176320.000n {0} 176322.000n {vdd} 176730.000n {vdd}
+ 176732.000n {0} 178320.000n {0} 178322.000n {vdd} 178730.000n {vdd} 178732.000n {0} 180320.000n {0}
+ 180322.000n {vdd} 180730.000n {vdd} 180732.000n {0} 182320.000n {0} 182322.000n {vdd} 182730.000n {vdd}
+ 182732.000n {0} 184320.000n {0} 184322.000n {vdd} 184730.000n {vdd} 184732.000n {0} 186320.000n {0}
+ 186322.000n {vdd} 186730.000n {vdd} 186732.000n {0} 188320.000n {0} 188322.000n {vdd} 188730.000n {vdd}
+ 188732.000n {0} 190320.000n {0} 190322.000n {vdd} 190730.000n {vdd} 190732.000n {0} 192320.000n {0}
+ 192322.000n {vdd} 192730.000n {vdd} 192732.000n {0} 194320.000n {0} 194322.000n {vdd} 194730.000n {vdd}
+ 194732.000n {0} 196320.000n {0} 196322.000n {vdd} 196730.000n {vdd} 196732.000n {0} 198320.000n {0}
+ 198322.000n {vdd} 198730.000n {vdd} 198732.000n {0} 200320.000n {0} 200322.000n {vdd} 200730.000n {vdd}
+ 200732.000n {0} 202320.000n {0} 202322.000n {vdd} 202730.000n {vdd} 202732.000n {0} 204320.000n {0}
+ 204322.000n {vdd} 204730.000n {vdd} 204732.000n {0} 206320.000n {0} 206322.000n {vdd} 206730.000n {vdd}
+ 206732.000n {0} 208320.000n {0} 208322.000n {vdd} 208730.000n {vdd} 208732.000n {0} 210320.000n {0}
+ 210322.000n {vdd} 210730.000n {vdd} 210732.000n {0} 212320.000n {0} 212322.000n {vdd} 212730.000n {vdd}
+ 212732.000n {0} 214320.000n {0} 214322.000n {vdd} 214730.000n {vdd} 214732.000n {0} 216320.000n {0}
+ 216322.000n {vdd} 218730.000n {vdd} 218732.000n {0} 220320.000n {0} 220322.000n {vdd} 224730.000n {vdd}
+ 224732.000n {0} 226320.000n {0} 226322.000n {vdd} 226730.000n {vdd} 226732.000n {0} 228320.000n {0}
+ 228322.000n {vdd} 228730.000n {vdd} 228732.000n {0} 233320.000n {0} 233322.000n {vdd} 233730.000n {vdd}
+ 233732.000n {0} )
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
+ 109952.000n {0} 110800.000n {0} 110802.000n {vdd} 111950.000n {vdd} 111952.000n {0} 112800.000n {0}
+ 112802.000n {vdd} 113950.000n {vdd} 113952.000n {0} 114800.000n {0} 114802.000n {vdd} 115950.000n {vdd}
+ 115952.000n {0} 116800.000n {0} 116802.000n {vdd} 117950.000n {vdd} 117952.000n {0} 118800.000n {0}
+ 118802.000n {vdd} 119950.000n {vdd} 119952.000n {0} 120800.000n {0} 120802.000n {vdd} 121950.000n {vdd}
+ 121952.000n {0} 122800.000n {0} 122802.000n {vdd} 123950.000n {vdd} 123952.000n {0} 124800.000n {0}
+ 124802.000n {vdd} 125950.000n {vdd} 125952.000n {0} 126800.000n {0} 126802.000n {vdd} 127950.000n {vdd}
+ 127952.000n {0} 128800.000n {0} 128802.000n {vdd} 129950.000n {vdd} 129952.000n {0} 130800.000n {0}
+ 130802.000n {vdd} 131950.000n {vdd} 131952.000n {0} 132800.000n {0} 132802.000n {vdd} 133950.000n {vdd}
+ 133952.000n {0} 134800.000n {0} 134802.000n {vdd} 135950.000n {vdd} 135952.000n {0} 136800.000n {0}
+ 136802.000n {vdd} 137950.000n {vdd} 137952.000n {0} 138800.000n {0} 138802.000n {vdd} 139950.000n {vdd}
+ 139952.000n {0} 140800.000n {0} 140802.000n {vdd} 141950.000n {vdd} 141952.000n {0} 142800.000n {0}
+ 142802.000n {vdd} 143950.000n {vdd} 143952.000n {0} 144800.000n {0} 144802.000n {vdd} 145950.000n {vdd}
+ 145952.000n {0} 146800.000n {0} 146802.000n {vdd} 147950.000n {vdd} 147952.000n {0} 148800.000n {0}
+ 148802.000n {vdd} 149950.000n {vdd} 149952.000n {0} 150800.000n {0} 150802.000n {vdd} 151950.000n {vdd}
+ 151952.000n {0} 152800.000n {0} 152802.000n {vdd} 153950.000n {vdd} 153952.000n {0} 154800.000n {0}
+ 154802.000n {vdd} 155950.000n {vdd} 155952.000n {0} 156800.000n {0} 156802.000n {vdd} 157950.000n {vdd}
+ 157952.000n {0} 158800.000n {0} 158802.000n {vdd} 159950.000n {vdd} 159952.000n {0} 160800.000n {0}
+ 160802.000n {vdd} 161950.000n {vdd} 161952.000n {0} 162800.000n {0} 162802.000n {vdd} 163950.000n {vdd}
+ 163952.000n {0} 164800.000n {0} 164802.000n {vdd} 165950.000n {vdd} 165952.000n {0} 166800.000n {0}
+ 166802.000n {vdd} 167950.000n {vdd} 167952.000n {0} 168800.000n {0} 168802.000n {vdd} 169950.000n {vdd}
+ 169952.000n {0} 170800.000n {0} 170802.000n {vdd} 171950.000n {vdd} 171952.000n {0} 172800.000n {0}
+ 172802.000n {vdd} 173950.000n {vdd} 173952.000n {0} 174800.000n {0} 174802.000n {vdd} 175950.000n {vdd}
+ 175952.000n {0} 176800.000n {0} 176802.000n {vdd} 177950.000n {vdd} 177952.000n {0} 178800.000n {0}
+ 178802.000n {vdd} 179950.000n {vdd} 179952.000n {0} 180800.000n {0} 180802.000n {vdd} 181950.000n {vdd}
+ 181952.000n {0} 182800.000n {0} 182802.000n {vdd} 183950.000n {vdd} 183952.000n {0} 184800.000n {0}
+ 184802.000n {vdd} 185950.000n {vdd} 185952.000n {0} 186800.000n {0} 186802.000n {vdd} 187950.000n {vdd}
+ 187952.000n {0} 188800.000n {0} 188802.000n {vdd} 189950.000n {vdd} 189952.000n {0} 190800.000n {0}
+ 190802.000n {vdd} 191950.000n {vdd} 191952.000n {0} 192800.000n {0} 192802.000n {vdd} 193950.000n {vdd}
+ 193952.000n {0} 194800.000n {0} 194802.000n {vdd} 195950.000n {vdd} 195952.000n {0} 196800.000n {0}
+ 196802.000n {vdd} 197950.000n {vdd} 197952.000n {0} 198800.000n {0} 198802.000n {vdd} 199950.000n {vdd}
+ 199952.000n {0} 200800.000n {0} 200802.000n {vdd} 201950.000n {vdd} 201952.000n {0} 202800.000n {0}
+ 202802.000n {vdd} 203950.000n {vdd} 203952.000n {0} 204800.000n {0} 204802.000n {vdd} 205950.000n {vdd}
+ 205952.000n {0} 206800.000n {0} 206802.000n {vdd} 207950.000n {vdd} 207952.000n {0} 208800.000n {0}
+ 208802.000n {vdd} 209950.000n {vdd} 209952.000n {0} 210800.000n {0} 210802.000n {vdd} 211950.000n {vdd}
+ 211952.000n {0} 212800.000n {0} 212802.000n {vdd} 213950.000n {vdd} 213952.000n {0} 214800.000n {0}
+ 214802.000n {vdd} 215950.000n {vdd} 215952.000n {0} 218800.000n {0} 218802.000n {vdd} 219950.000n {vdd}
+ 219952.000n {0} 224800.000n {0} 224802.000n {vdd} 225950.000n {vdd} 225952.000n {0} 226800.000n {0}
+ 226802.000n {vdd} 227950.000n {vdd} 227952.000n {0} 228800.000n {0} 228802.000n {vdd} 232950.000n {vdd}
+ 232952.000n {0} 233800.000n {0} 233802.000n {vdd} 241950.000n {vdd} 241952.000n {0} )
Rshs shs_drive shs 200
* electrons collected: charge leaves IN
Idet in 0 PWL(
+ 0.000n 0 12760.000n 0 12762.000n 8.29820936e-07 12778.000n 8.29820936e-07 12780.000n 0 14760.000n 0
+ 14762.000n 2.71978433e-07 14778.000n 2.71978433e-07 14780.000n 0 16760.000n 0 16762.000n 1.15223464e-07 16778.000n 1.15223464e-07
+ 16780.000n 0 18760.000n 0 18762.000n 4.28786493e-07 18778.000n 4.28786493e-07 18780.000n 0 20760.000n 0
+ 20762.000n 4.66648334e-07 20778.000n 4.66648334e-07 20780.000n 0 22760.000n 0 22762.000n 1.13369684e-07 22778.000n 1.13369684e-07
+ 22780.000n 0 24760.000n 0 24762.000n 4.74682623e-07 24778.000n 4.74682623e-07 24780.000n 0 26760.000n 0
+ 26762.000n 6.50701015e-07 26778.000n 6.50701015e-07 26780.000n 0 28760.000n 0 28762.000n 1.22631478e-07 28778.000n 1.22631478e-07
+ 28780.000n 0 30760.000n 0 30762.000n 4.09905835e-07 30778.000n 4.09905835e-07 30780.000n 0 32760.000n 0
+ 32762.000n 3.52253928e-07 32778.000n 3.52253928e-07 32780.000n 0 34760.000n 0 34762.000n 8.16583003e-07 34778.000n 8.16583003e-07
+ 34780.000n 0 36760.000n 0 36762.000n 4.58316536e-07 36778.000n 4.58316536e-07 36780.000n 0 38760.000n 0
+ 38762.000n 4.31163307e-07 38778.000n 4.31163307e-07 38780.000n 0 40760.000n 0 40762.000n 6.66701738e-08 40778.000n 6.66701738e-08
+ 40780.000n 0 42760.000n 0 42762.000n 2.16129871e-07 42778.000n 2.16129871e-07 42780.000n 0 44760.000n 0
+ 44762.000n 3.89774888e-07 44778.000n 3.89774888e-07 44780.000n 0 46760.000n 0 46762.000n 7.51336869e-07 46778.000n 7.51336869e-07
+ 46780.000n 0 48760.000n 0 48762.000n 1.03705328e-07 48778.000n 1.03705328e-07 48780.000n 0 50760.000n 0
+ 50762.000n 3.1465188e-07 50778.000n 3.1465188e-07 50780.000n 0 52760.000n 0 52762.000n 7.79136312e-07 52778.000n 7.79136312e-07
+ 52780.000n 0 54760.000n 0 54762.000n 2.52298338e-07 54778.000n 2.52298338e-07 54780.000n 0 56760.000n 0
+ 56762.000n 5.55418563e-07 56778.000n 5.55418563e-07 56780.000n 0 58760.000n 0 58762.000n 3.3355954e-07 58778.000n 3.3355954e-07
+ 58780.000n 0 60760.000n 0 60762.000n 1.28426753e-07 60778.000n 1.28426753e-07 60780.000n 0 62760.000n 0
+ 62762.000n 3.90565503e-07 62778.000n 3.90565503e-07 62780.000n 0 64760.000n 0 64762.000n 4.83980313e-07 64778.000n 4.83980313e-07
+ 64780.000n 0 66760.000n 0 66762.000n 1.59876836e-07 66778.000n 1.59876836e-07 66780.000n 0 68760.000n 0
+ 68762.000n 6.42800175e-08 68778.000n 6.42800175e-08 68780.000n 0 70760.000n 0 70762.000n 7.30697221e-07 70778.000n 7.30697221e-07
+ 70780.000n 0 72760.000n 0 72762.000n 1.45186787e-07 72778.000n 1.45186787e-07 72780.000n 0 74760.000n 0
+ 74762.000n 6.10799154e-07 74778.000n 6.10799154e-07 74780.000n 0 76760.000n 0 76762.000n 7.07958883e-07 76778.000n 7.07958883e-07
+ 76780.000n 0 78760.000n 0 78762.000n 2.81107735e-07 78778.000n 2.81107735e-07 78780.000n 0 80760.000n 0
+ 80762.000n 9.18353217e-08 80778.000n 9.18353217e-08 80780.000n 0 82760.000n 0 82762.000n 3.41875969e-07 82778.000n 3.41875969e-07
+ 82780.000n 0 84760.000n 0 84762.000n 6.32191575e-09 84778.000n 6.32191575e-09 84780.000n 0 86760.000n 0
+ 86762.000n 2.38320265e-07 86778.000n 2.38320265e-07 86780.000n 0 88760.000n 0 88762.000n 3.86674321e-07 88778.000n 3.86674321e-07
+ 88780.000n 0 90760.000n 0 90762.000n 7.8148932e-08 90778.000n 7.8148932e-08 90780.000n 0 92760.000n 0
+ 92762.000n 4.75349949e-07 92778.000n 4.75349949e-07 92780.000n 0 94760.000n 0 94762.000n 6.94392588e-07 94778.000n 6.94392588e-07
+ 94780.000n 0 96760.000n 0 96762.000n 5.24597787e-07 96778.000n 5.24597787e-07 96780.000n 0 98760.000n 0
+ 98762.000n 7.68419484e-07 98778.000n 7.68419484e-07 98780.000n 0 100760.000n 0 100762.000n 7.10861867e-07 100778.000n 7.10861867e-07
+ 100780.000n 0 102760.000n 0 102762.000n 3.90907949e-07 102778.000n 3.90907949e-07 102780.000n 0 104760.000n 0
+ 104762.000n 1.17271219e-07 104778.000n 1.17271219e-07 104780.000n 0 106760.000n 0 106762.000n 6.0933986e-07 106778.000n 6.0933986e-07
+ 106780.000n 0 108760.000n 0 108762.000n 7.66198324e-07 108778.000n 7.66198324e-07 108780.000n 0 110760.000n 0
+ 110762.000n 4.59114416e-08 110778.000n 4.59114416e-08 110780.000n 0 112760.000n 0 112762.000n 5.31179502e-07 112778.000n 5.31179502e-07
+ 112780.000n 0 114760.000n 0 114762.000n 4.23120899e-07 114778.000n 4.23120899e-07 114780.000n 0 116760.000n 0
+ 116762.000n 8.59116429e-09 116778.000n 8.59116429e-09 116780.000n 0 118760.000n 0 118762.000n 6.03575443e-07 118778.000n 6.03575443e-07
+ 118780.000n 0 120760.000n 0 120762.000n 8.23598065e-07 120778.000n 8.23598065e-07 120780.000n 0 122760.000n 0
+ 122762.000n 7.56914994e-07 122778.000n 7.56914994e-07 122780.000n 0 124760.000n 0 124762.000n 7.59013466e-07 124778.000n 7.59013466e-07
+ 124780.000n 0 126760.000n 0 126762.000n 1.56619716e-07 126778.000n 1.56619716e-07 126780.000n 0 128760.000n 0
+ 128762.000n 3.52432233e-07 128778.000n 3.52432233e-07 128780.000n 0 130760.000n 0 130762.000n 1.92004917e-08 130778.000n 1.92004917e-08
+ 130780.000n 0 132760.000n 0 132762.000n 4.83795971e-07 132778.000n 4.83795971e-07 132780.000n 0 134760.000n 0
+ 134762.000n 1.21477457e-07 134778.000n 1.21477457e-07 134780.000n 0 136760.000n 0 136762.000n 7.51626507e-08 136778.000n 7.51626507e-08
+ 136780.000n 0 138760.000n 0 138762.000n 3.45453322e-07 138778.000n 3.45453322e-07 138780.000n 0 140760.000n 0
+ 140762.000n 1.79331322e-07 140778.000n 1.79331322e-07 140780.000n 0 142760.000n 0 142762.000n 2.71680682e-07 142778.000n 2.71680682e-07
+ 142780.000n 0 144760.000n 0 144762.000n 8.11685661e-07 144778.000n 8.11685661e-07 144780.000n 0 146760.000n 0
+ 146762.000n 3.86762653e-07 146778.000n 3.86762653e-07 146780.000n 0 148760.000n 0 148762.000n 5.20440799e-07 148778.000n 5.20440799e-07
+ 148780.000n 0 150760.000n 0 150762.000n 6.12983776e-07 150778.000n 6.12983776e-07 150780.000n 0 152760.000n 0
+ 152762.000n 4.84775414e-07 152778.000n 4.84775414e-07 152780.000n 0 154760.000n 0 154762.000n 3.20230531e-07 154778.000n 3.20230531e-07
+ 154780.000n 0 156760.000n 0 156762.000n 6.6796027e-07 156778.000n 6.6796027e-07 156780.000n 0 158760.000n 0
+ 158762.000n 7.66003247e-07 158778.000n 7.66003247e-07 158780.000n 0 160760.000n 0 160762.000n 2.77485002e-07 160778.000n 2.77485002e-07
+ 160780.000n 0 162760.000n 0 162762.000n 3.46152671e-07 162778.000n 3.46152671e-07 162780.000n 0 164760.000n 0
+ 164762.000n 1.6742024e-07 164778.000n 1.6742024e-07 164780.000n 0 166760.000n 0 166762.000n 1.48530568e-08 166778.000n 1.48530568e-08
+ 166780.000n 0 168760.000n 0 168762.000n 1.23367444e-07 168778.000n 1.23367444e-07 168780.000n 0 170760.000n 0
+ 170762.000n 5.54013769e-07 170778.000n 5.54013769e-07 170780.000n 0 172760.000n 0 172762.000n 7.52798483e-07 172778.000n 7.52798483e-07
+ 172780.000n 0 174760.000n 0 174762.000n 2.06802549e-07 174778.000n 2.06802549e-07 174780.000n 0 176760.000n 0
+ 176762.000n 4.55835441e-07 176778.000n 4.55835441e-07 176780.000n 0 178760.000n 0 178762.000n 7.29874249e-07 178778.000n 7.29874249e-07
+ 178780.000n 0 180760.000n 0 180762.000n 7.11850706e-09 180778.000n 7.11850706e-09 180780.000n 0 182760.000n 0
+ 182762.000n 5.90140877e-07 182778.000n 5.90140877e-07 182780.000n 0 184760.000n 0 184762.000n 1.2907452e-07 184778.000n 1.2907452e-07
+ 184780.000n 0 186760.000n 0 186762.000n 1.60133204e-07 186778.000n 1.60133204e-07 186780.000n 0 188760.000n 0
+ 188762.000n 5.32501507e-07 188778.000n 5.32501507e-07 188780.000n 0 190760.000n 0 190762.000n 3.82506685e-07 190778.000n 3.82506685e-07
+ 190780.000n 0 192760.000n 0 192762.000n 4.58258191e-07 192778.000n 4.58258191e-07 192780.000n 0 194760.000n 0
+ 194762.000n 5.51571239e-07 194778.000n 5.51571239e-07 194780.000n 0 196760.000n 0 196762.000n 2.36470031e-07 196778.000n 2.36470031e-07
+ 196780.000n 0 198760.000n 0 198762.000n 5.73699495e-07 198778.000n 5.73699495e-07 198780.000n 0 200760.000n 0
+ 200762.000n 7.07556496e-07 200778.000n 7.07556496e-07 200780.000n 0 202760.000n 0 202762.000n 1.27040351e-07 202778.000n 1.27040351e-07
+ 202780.000n 0 204760.000n 0 204762.000n 4.25937611e-07 204778.000n 4.25937611e-07 204780.000n 0 206760.000n 0
+ 206762.000n 8.01639059e-07 206778.000n 8.01639059e-07 206780.000n 0 208760.000n 0 208762.000n 2.86778434e-07 208778.000n 2.86778434e-07
+ 208780.000n 0 210760.000n 0 210762.000n 5.54415997e-07 210778.000n 5.54415997e-07 210780.000n 0 212760.000n 0
+ 212762.000n 8.33333333e-07 212778.000n 8.33333333e-07 212780.000n 0 214760.000n 0 214762.000n 8.33333333e-07 214778.000n 8.33333333e-07
+ 214780.000n 0 218760.000n 0 218762.000n 8.33333333e-07 218778.000n 8.33333333e-07 218780.000n 0 224760.000n 0
+ 224762.000n 8.33333333e-07 224778.000n 8.33333333e-07 224780.000n 0 226760.000n 0 226762.000n 8.33333333e-07 226778.000n 8.33333333e-07
+ 226780.000n 0 228760.000n 0 228762.000n 8.33333333e-07 228778.000n 8.33333333e-07 228780.000n 0 233760.000n 0
+ 233762.000n 8.33333333e-07 233778.000n 8.33333333e-07 233780.000n 0 )
.param tstop=242.5000u
