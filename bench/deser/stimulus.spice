* written by bench/deser/stimulus.py
.param stop_time=1.120000e-07 first_edge=3.000000e-09
.param first_step=3.200000e-08
Vsck sck_src 0 PWL(
+ 0p 0 2980p 0 3020p {vdd} 3480p {vdd}
+ 3520p 0 3980p 0 4020p {vdd} 4480p {vdd}
+ 4520p 0 4980p 0 5020p {vdd} 5480p {vdd}
+ 5520p 0 5980p 0 6020p {vdd} 6480p {vdd}
+ 6520p 0 6980p 0 7020p {vdd} 7480p {vdd}
+ 7520p 0 7980p 0 8020p {vdd} 8480p {vdd}
+ 8520p 0 8980p 0 9020p {vdd} 9480p {vdd}
+ 9520p 0 9980p 0 10020p {vdd} 10480p {vdd}
+ 10520p 0 10980p 0 11020p {vdd} 11480p {vdd}
+ 11520p 0 11980p 0 12020p {vdd} 12480p {vdd}
+ 12520p 0 12980p 0 13020p {vdd} 13480p {vdd}
+ 13520p 0 13980p 0 14020p {vdd} 14480p {vdd}
+ 14520p 0 14980p 0 15020p {vdd} 15480p {vdd}
+ 15520p 0 15980p 0 16020p {vdd} 16480p {vdd}
+ 16520p 0 16980p 0 17020p {vdd} 17480p {vdd}
+ 17520p 0 17980p 0 18020p {vdd} 18480p {vdd}
+ 18520p 0 18980p 0 19020p {vdd} 19480p {vdd}
+ 19520p 0 19980p 0 20020p {vdd} 20480p {vdd}
+ 20520p 0 20980p 0 21020p {vdd} 21480p {vdd}
+ 21520p 0 21980p 0 22020p {vdd} 22480p {vdd}
+ 22520p 0 22980p 0 23020p {vdd} 23480p {vdd}
+ 23520p 0 23980p 0 24020p {vdd} 24480p {vdd}
+ 24520p 0 24980p 0 25020p {vdd} 25480p {vdd}
+ 25520p 0 25980p 0 26020p {vdd} 26480p {vdd}
+ 26520p 0 26980p 0 27020p {vdd} 27480p {vdd}
+ 27520p 0 27980p 0 28020p {vdd} 28480p {vdd}
+ 28520p 0 28980p 0 29020p {vdd} 29480p {vdd}
+ 29520p 0 29980p 0 30020p {vdd} 30480p {vdd}
+ 30520p 0 30980p 0 31020p {vdd} 31480p {vdd}
+ 31520p 0 32105p 0 32145p {vdd} 32605p {vdd}
+ 32645p 0 33105p 0 33145p {vdd} 33605p {vdd}
+ 33645p 0 34105p 0 34145p {vdd} 34605p {vdd}
+ 34645p 0 35105p 0 35145p {vdd} 35605p {vdd}
+ 35645p 0 36230p 0 36270p {vdd} 36730p {vdd}
+ 36770p 0 37230p 0 37270p {vdd} 37730p {vdd}
+ 37770p 0 38230p 0 38270p {vdd} 38730p {vdd}
+ 38770p 0 39230p 0 39270p {vdd} 39730p {vdd}
+ 39770p 0 40355p 0 40395p {vdd} 40855p {vdd}
+ 40895p 0 41355p 0 41395p {vdd} 41855p {vdd}
+ 41895p 0 42355p 0 42395p {vdd} 42855p {vdd}
+ 42895p 0 43355p 0 43395p {vdd} 43855p {vdd}
+ 43895p 0 44480p 0 44520p {vdd} 44980p {vdd}
+ 45020p 0 45480p 0 45520p {vdd} 45980p {vdd}
+ 46020p 0 46480p 0 46520p {vdd} 46980p {vdd}
+ 47020p 0 47480p 0 47520p {vdd} 47980p {vdd}
+ 48020p 0 48605p 0 48645p {vdd} 49105p {vdd}
+ 49145p 0 49605p 0 49645p {vdd} 50105p {vdd}
+ 50145p 0 50605p 0 50645p {vdd} 51105p {vdd}
+ 51145p 0 51605p 0 51645p {vdd} 52105p {vdd}
+ 52145p 0 52480p 0 52520p {vdd} 52980p {vdd}
+ 53020p 0 53480p 0 53520p {vdd} 53980p {vdd}
+ 54020p 0 54480p 0 54520p {vdd} 54980p {vdd}
+ 55020p 0 55480p 0 55520p {vdd} 55980p {vdd}
+ 56020p 0 56355p 0 56395p {vdd} 56855p {vdd}
+ 56895p 0 57355p 0 57395p {vdd} 57855p {vdd}
+ 57895p 0 58355p 0 58395p {vdd} 58855p {vdd}
+ 58895p 0 59355p 0 59395p {vdd} 59855p {vdd}
+ 59895p 0 60230p 0 60270p {vdd} 60730p {vdd}
+ 60770p 0 61230p 0 61270p {vdd} 61730p {vdd}
+ 61770p 0 62230p 0 62270p {vdd} 62730p {vdd}
+ 62770p 0 63230p 0 63270p {vdd} 63730p {vdd}
+ 63770p 0 64105p 0 64145p {vdd} 64605p {vdd}
+ 64645p 0 65105p 0 65145p {vdd} 65605p {vdd}
+ 65645p 0 66105p 0 66145p {vdd} 66605p {vdd}
+ 66645p 0 67105p 0 67145p {vdd} 67605p {vdd}
+ 67645p 0 67980p 0 68020p {vdd} 68480p {vdd}
+ 68520p 0 68980p 0 69020p {vdd} 69480p {vdd}
+ 69520p 0 69980p 0 70020p {vdd} 70480p {vdd}
+ 70520p 0 70980p 0 71020p {vdd} 71480p {vdd}
+ 71520p 0 71855p 0 71895p {vdd} 72355p {vdd}
+ 72395p 0 72855p 0 72895p {vdd} 73355p {vdd}
+ 73395p 0 73855p 0 73895p {vdd} 74355p {vdd}
+ 74395p 0 74855p 0 74895p {vdd} 75355p {vdd}
+ 75395p 0 75730p 0 75770p {vdd} 76230p {vdd}
+ 76270p 0 76730p 0 76770p {vdd} 77230p {vdd}
+ 77270p 0 77730p 0 77770p {vdd} 78230p {vdd}
+ 78270p 0 78730p 0 78770p {vdd} 79230p {vdd}
+ 79270p 0 79605p 0 79645p {vdd} 80105p {vdd}
+ 80145p 0 80605p 0 80645p {vdd} 81105p {vdd}
+ 81145p 0 81605p 0 81645p {vdd} 82105p {vdd}
+ 82145p 0 82605p 0 82645p {vdd} 83105p {vdd}
+ 83145p 0 83480p 0 83520p {vdd} 83980p {vdd}
+ 84020p 0 84480p 0 84520p {vdd} 84980p {vdd}
+ 85020p 0 85480p 0 85520p {vdd} 85980p {vdd}
+ 86020p 0 86480p 0 86520p {vdd} 86980p {vdd}
+ 87020p 0 87355p 0 87395p {vdd} 87855p {vdd}
+ 87895p 0 88355p 0 88395p {vdd} 88855p {vdd}
+ 88895p 0 89355p 0 89395p {vdd} 89855p {vdd}
+ 89895p 0 90355p 0 90395p {vdd} 90855p {vdd}
+ 90895p 0 91230p 0 91270p {vdd} 91730p {vdd}
+ 91770p 0 92230p 0 92270p {vdd} 92730p {vdd}
+ 92770p 0 93230p 0 93270p {vdd} 93730p {vdd}
+ 93770p 0 94230p 0 94270p {vdd} 94730p {vdd}
+ 94770p 0 95105p 0 95145p {vdd} 95605p {vdd}
+ 95645p 0 96105p 0 96145p {vdd} 96605p {vdd}
+ 96645p 0 97105p 0 97145p {vdd} 97605p {vdd}
+ 97645p 0 98105p 0 98145p {vdd} 98605p {vdd}
+ 98645p 0 98980p 0 99020p {vdd} 99480p {vdd}
+ 99520p 0 99980p 0 100020p {vdd} 100480p {vdd}
+ 100520p 0 100980p 0 101020p {vdd} 101480p {vdd}
+ 101520p 0 101980p 0 102020p {vdd} 102480p {vdd}
+ 102520p 0 102855p 0 102895p {vdd} 103355p {vdd}
+ 103395p 0 103855p 0 103895p {vdd} 104355p {vdd}
+ 104395p 0 104855p 0 104895p {vdd} 105355p {vdd}
+ 105395p 0 105855p 0 105895p {vdd} 106355p {vdd}
+ 106395p 0 106855p 0 106895p {vdd} 107355p {vdd}
+ 107395p 0 107855p 0 107895p {vdd} 108355p {vdd}
+ 108395p 0 108855p 0 108895p {vdd} 109355p {vdd}
+ 109395p 0 109855p 0 109895p {vdd} 110355p {vdd}
+ 110395p 0 110855p 0 110895p {vdd} 111355p {vdd}
+ 111395p 0 111855p 0 111895p {vdd} 112355p {vdd}
+ 112395p 0)
Vd d_src 0 PWL(
+ 0p 0 8330p 0 8370p {vdd} 9330p {vdd}
+ 9370p 0 14330p 0 14370p {vdd} 16330p {vdd}
+ 16370p 0 20330p 0 20370p {vdd} 21330p {vdd}
+ 21370p 0 22330p 0 22370p {vdd} 23330p {vdd}
+ 23370p 0 26330p 0 26370p {vdd} 30330p {vdd}
+ 30370p 0 32455p 0 32495p {vdd} 33455p {vdd}
+ 33495p 0 36580p 0 36620p {vdd} 37580p {vdd}
+ 37620p 0 38580p 0 38620p {vdd} 40705p {vdd}
+ 40745p 0 42705p 0 42745p {vdd} 45830p {vdd}
+ 45870p 0 46830p 0 46870p {vdd} 47955p {vdd}
+ 47995p 0 48955p 0 48995p {vdd} 49955p {vdd}
+ 49995p 0 51830p 0 51870p {vdd} 56705p {vdd}
+ 56745p 0 57705p 0 57745p {vdd} 58705p {vdd}
+ 58745p 0 62580p 0 62620p {vdd} 65455p {vdd}
+ 65495p 0 68330p 0 68370p {vdd} 69330p {vdd}
+ 69370p 0 71205p 0 71245p {vdd} 72205p {vdd}
+ 72245p 0 74205p 0 74245p {vdd} 76080p {vdd}
+ 76120p 0 77080p 0 77120p {vdd} 78955p {vdd}
+ 78995p 0 79955p 0 79995p {vdd} 80955p {vdd}
+ 80995p 0 81955p 0 81995p {vdd} 83830p {vdd}
+ 83870p 0 84830p 0 84870p {vdd} 88705p {vdd}
+ 88745p 0 89705p 0 89745p {vdd} 91580p {vdd}
+ 91620p 0 94455p 0 94495p {vdd} 96455p {vdd}
+ 96495p 0 97455p 0 97495p {vdd} 98330p {vdd}
+ 98370p 0 100330p 0 100370p {vdd} 101330p {vdd}
+ 101370p 0 102205p 0 102245p {vdd} 105205p {vdd}
+ 105245p 0 106205p 0 106245p {vdd} 109205p {vdd}
+ 109245p 0 111205p 0 111245p {vdd})
Ve e_src 0 PWL(
+ 0p 0 7830p 0 7870p {vdd} 8830p {vdd}
+ 8870p 0 13830p 0 13870p {vdd} 15830p {vdd}
+ 15870p 0 19830p 0 19870p {vdd} 20830p {vdd}
+ 20870p 0 21830p 0 21870p {vdd} 22830p {vdd}
+ 22870p 0 25830p 0 25870p {vdd} 29830p {vdd}
+ 29870p 0 31955p 0 31995p {vdd} 32955p {vdd}
+ 32995p 0 36080p 0 36120p {vdd} 37080p {vdd}
+ 37120p 0 38080p 0 38120p {vdd} 40205p {vdd}
+ 40245p 0 42205p 0 42245p {vdd} 45330p {vdd}
+ 45370p 0 46330p 0 46370p {vdd} 47455p {vdd}
+ 47495p 0 48455p 0 48495p {vdd} 49455p {vdd}
+ 49495p 0 51330p 0 51370p {vdd} 56205p {vdd}
+ 56245p 0 57205p 0 57245p {vdd} 58205p {vdd}
+ 58245p 0 62080p 0 62120p {vdd} 64955p {vdd}
+ 64995p 0 67830p 0 67870p {vdd} 68830p {vdd}
+ 68870p 0 70705p 0 70745p {vdd} 71705p {vdd}
+ 71745p 0 73705p 0 73745p {vdd} 75580p {vdd}
+ 75620p 0 76580p 0 76620p {vdd} 78455p {vdd}
+ 78495p 0 79455p 0 79495p {vdd} 80455p {vdd}
+ 80495p 0 81455p 0 81495p {vdd} 83330p {vdd}
+ 83370p 0 84330p 0 84370p {vdd} 88205p {vdd}
+ 88245p 0 89205p 0 89245p {vdd} 91080p {vdd}
+ 91120p 0 93955p 0 93995p {vdd} 95955p {vdd}
+ 95995p 0 96955p 0 96995p {vdd} 97830p {vdd}
+ 97870p 0 99830p 0 99870p {vdd} 100830p {vdd}
+ 100870p 0 101705p 0 101745p {vdd} 104705p {vdd}
+ 104745p 0 105705p 0 105745p {vdd} 108705p {vdd}
+ 108745p 0 110705p 0 110745p {vdd})
