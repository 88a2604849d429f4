# Parameters of the antclk model at ff, measured by the model bench
# (benches/model.py) in `signoff sim signoff/antclk.toml model --corner ff`
# and copied here by `python3 -m antclk.model copy` (make params).

corner = "ff"
temperature_c = -40.0
vdd = 1.89
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.00022088168489898003, 0.0002215857018142198, 0.00022211995356085447, 0.00022210742028393933, 0.0002218317126303223, 0.00022159093858575789, 0.00022134582727740868, 0.00022048004021151937, 0.00021852355667593252, 0.00021588013858499358, 0.0002118321964995883]
pump_down_a = [0.0002248609814737283, 0.00023080782104095712, 0.0002348899169586426, 0.00023611500996905042, 0.00023640816639977692, 0.00023699538090967394, 0.00023718701582038404, 0.000235864503545859, 0.0002334225670448814, 0.0002269946280412394, 0.00021346748803450604]
hold_vctrl_v = 0.88136577481
r_ohm = 13369.18174022462
c1_f = 2.6545541384010808e-11
c2_f = 8.700569203979475e-13
oscillator_input_f = 4.2218521755715235e-13
band = 13
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [12, 13, 14]
tuning_f_hz = [
  [3993067932.460259, 3995386496.236956, 3998069230.739938, 4001336152.336532, 4005024937.6786723, 4009224862.568248, 4013927966.4235706, 4019038786.243364, 4024448804.42234, 4030102667.432426, 4035847542.4429283, 4041609793.7113514, 4047295869.520033, 4052932842.2766013, 4058535648.9297395, 4064245513.9825616, 4069925412.5537353, 4075573722.055606, 4081108268.3611073, 4086415241.8674564, 4091430349.6781397],
  [3960136669.671473, 3962442485.9404764, 3965125442.4425874, 3968338437.018519, 3971993461.319707, 3976149193.051422, 3980804139.8521147, 3985825838.9436026, 3991375476.2432933, 3996744946.451079, 4002296221.368112, 4007849532.9288177, 4013356195.9643264, 4018843178.3602257, 4024675129.1438603, 4030256402.1429777, 4035832988.0681577, 4041360596.659381, 4046800271.7785034, 4051984197.170237, 4056863090.8323827],
  [3925686536.781563, 3927951021.1976714, 3930603056.3431835, 3933762093.8970604, 3937348036.8756547, 3941439168.5529394, 3946017361.2810006, 3950987487.491828, 3956199902.8823347, 3961654541.287667, 3967165000.692845, 3972674511.909477, 3978090492.4854712, 3983497920.739124, 3988904049.0478835, 3994399924.4510846, 3999855813.2945533, 4005269722.875237, 4010566218.386622, 4015610640.510484, 4020370684.232249],
]
band_vctrl_v = 0.9
band_f_hz = [4557396518.452959, 4508449616.822005, 4457607963.481311, 4412312561.200735, 4360682511.110139, 4319052239.910831, 4274978381.1586614, 4235238901.765749, 4183965211.8635697, 4147980669.8045287, 4109592237.906539, 4074890850.845323, 4034690587.9989896, 4002153730.7545443, 3967092037.6189237, 3935615396.9005046]
drift_hz_per_c = -229000.0
divider_delay_s = 5.056166388225755e-10
reset_overlap_s = 2.8892897789291885e-10
lock_win_delay_s = 5e-10
vlo_v = 0.59133409229
vmid_v = 0.88700113843
vhi_v = 1.1826681846
itail_vgb_v = [1.28360244117, 1.0760852483228573, 0.8685680554757145, 0.6610508626285718, 0.45353366978142906, 0.2460164769342863, 0.05, 0.05]
vgb_low_v = 1.0730647094
vgb_high_v = 1.4002853005
vgb_settle_s = 6.31625e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [7.96913980213288e-15, 7.272475961448094e-15, 7.113622321365884e-15, 6.826110050862228e-15, 6.660020101831653e-15, 6.629414169745099e-15, 6.2094907042710686e-15, 5.234205870212716e-15, 4.3988457151900485e-15, 2.566865462393499e-15, -2.1842615362872798e-16]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [1.3979537379883076e-18, 1.1438998104865438e-18, 9.362982317952572e-19, 7.6661476068673e-19, 6.278911329998861e-19, 5.144524426133003e-19, 4.2166916663402216e-19, 3.457635699534203e-19, 2.8365216309517236e-19, 2.3281746025902484e-19, 1.9120355615395566e-19, 1.571310723177781e-19, 1.2922785955697889e-19, 1.0637252123211207e-19, 8.764837219961348e-20, 7.230589452089743e-20, 5.973211330628736e-20, 4.9425610421426435e-20, 4.097613253114393e-20, 3.4047944320763623e-20, 2.8366235413270804e-20, 2.3706017855926216e-20, 1.9883055337170944e-20, 1.674645023256667e-20, 1.4172583500139187e-20, 1.2060158723607895e-20, 1.0326147411331785e-20, 8.902470230585908e-21, 7.733280150653658e-21, 6.772740222117795e-21, 5.983211867447872e-21, 5.333787819102818e-21, 4.799110467491337e-21, 4.3584035562318885e-21, 3.994623604006231e-21, 3.69365160544638e-21, 3.443518701731352e-21, 3.2337202595012804e-21, 3.054648355077463e-21, 2.8971282343058224e-21, 2.752088676544641e-21, 2.610533684302895e-21, 2.464102440953924e-21, 2.306360064714418e-21, 2.134258852716372e-21, 1.9482687896740697e-21, 1.7501173945899436e-21, 1.5399703213656654e-21, 1.3171185629700721e-21, 1.0850862003965035e-21, 8.557494842297894e-22, 6.465144530816894e-22, 4.722398120787586e-22, 3.3922501377406305e-22, 2.4509757217260095e-22, 1.823971050197085e-22, 1.4227871722817552e-22, 1.1674399891937674e-22, 9.95528612991302e-23, 8.641217279560645e-23, 7.4767634665649e-23]
filter_noise_v2_hz = [1.6138793668848937e-16, 1.6138793620574345e-16, 1.6138793546891995e-16, 1.613879342747575e-16, 1.6138793239458664e-16, 1.6138792942188462e-16, 1.6138792469605125e-16, 1.6138791720077646e-16, 1.6138790533537685e-16, 1.6138788650826557e-16, 1.613878566796195e-16, 1.6138780942129383e-16, 1.6138773449399445e-16, 1.6138761573845253e-16, 1.613874275691906e-16, 1.613871293086873e-16, 1.6138665657435634e-16, 1.6138590740644821e-16, 1.613847200375681e-16, 1.6138283821433098e-16, 1.6137985581654563e-16, 1.6137512927149754e-16, 1.6136763877663062e-16, 1.61355768547776e-16, 1.6133695910210287e-16, 1.6130715708944515e-16, 1.6125994664689682e-16, 1.611851797296711e-16, 1.6106682403145724e-16, 1.6087959854208726e-16, 1.6058375608034718e-16, 1.6011709967137727e-16, 1.5938302928457288e-16, 1.582332940001687e-16, 1.5644468017780048e-16, 1.5369128866376064e-16, 1.4952059603144767e-16, 1.433550447313703e-16, 1.3456097282414249e-16, 1.2263756116579968e-16, 1.0753558983745024e-16, 8.997524046209771e-17, 7.14764306502502e-17, 5.390979932893033e-17, 3.8797529435407866e-17, 2.686278693449482e-17, 1.805854813919039e-17, 1.1884952353556207e-17, 7.7083895669993e-18, 4.950933252241172e-18, 3.1595981488402452e-18, 2.0080800187117782e-18, 1.2728575913814342e-18, 8.054632421477511e-19, 5.091507210140518e-19, 3.216268457774405e-19, 2.0308217890193176e-19, 1.281957243658095e-19, 8.090975191858145e-20, 5.106004907568377e-20, 3.222047497133278e-20]
reference_noise_s2_hz = [3.492042602332665e-31, 2.877873940626779e-31, 2.371763361384266e-31, 1.9546985381085584e-31, 1.6110123437602213e-31, 1.3277942542352708e-31, 1.0944053182713285e-31, 9.020784726715199e-32, 7.435891827248677e-32, 6.129840354670166e-32, 5.053570869698649e-32, 4.1666556301189193e-32, 3.435779865910811e-32, 2.833490278724114e-32, 2.3371637418426397e-32, 1.928157457042163e-32, 1.5911086390566964e-32, 1.3133574198817693e-32, 1.0844712899710744e-32, 8.958532131330706e-33, 7.404186911952041e-33, 6.12329647337002e-33, 5.067751311949326e-33, 4.1979060700511235e-33, 3.481090368832038e-33, 2.8903816456384142e-33, 2.403593896569667e-33, 2.002444342905874e-33, 1.671866708969007e-33, 1.3994453219853939e-33, 1.1749487713428762e-33, 9.899456136758406e-34, 8.374876852726812e-34, 7.11849126059601e-34, 6.083113140025194e-34, 5.229856274237399e-34, 4.526673793990379e-34, 3.9471543520006215e-34, 3.4695298918249167e-34, 3.0758577163633586e-34, 2.7513460920371084e-34, 2.4837980083198076e-34, 2.2631521295265132e-34, 2.0811036133525696e-34, 1.9307904667952526e-34, 1.8065336048106869e-34, 1.7036209332961486e-34, 1.6181278042853675e-34, 3.6542461058533793e-35, 3.054320648813707e-35, 2.5446882359325124e-35, 2.1057602034365775e-35, 1.7217447796823338e-35, 1.3812515199999663e-35, 1.0782253879732338e-35, 8.122708170240856e-36, 5.870290601650601e-36, 4.063583388863653e-36, 2.7039584912577747e-36, 1.7426152189729263e-36, 1.0978082173323188e-36]
