# Parameters of the antclk model at tt, measured by the model bench
# (benches/model.py) in `signoff sim signoff/antclk.toml model --corner tt`
# and copied here by `python3 -m antclk.model copy` (make params).

corner = "tt"
temperature_c = 27.0
vdd = 1.8
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.00018878205861160146, 0.00018945728986776523, 0.00019013878594562736, 0.00019063054649103933, 0.00019031479535617442, 0.00018991655602957326, 0.00018945511994737505, 0.00018815923902754057, 0.00018611284921320504, 0.00018356750197103905, 0.00017957902364107496]
pump_down_a = [0.0001897947548933536, 0.0001940896278994234, 0.00019643192921920332, 0.00019755476790615467, 0.0001981354351731175, 0.0001981843744627789, 0.00019734444300490076, 0.0001957914348198775, 0.00019348557652566637, 0.00018757860760187123, 0.00017922828542696418]
hold_vctrl_v = 0.89142483793
r_ohm = 16007.853724619776
c1_f = 2.991983672514519e-11
c2_f = 9.865007672608842e-13
oscillator_input_f = 3.1060539323749476e-13
band = 7
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [6, 7, 8]
tuning_f_hz = [
  [3983645073.0607977, 3986377557.5505004, 3989478248.5170107, 3993079110.175477, 3997107480.025949, 4001578034.6063404, 4006480742.1270328, 4011766669.257988, 4017299778.996722, 4023081358.8291135, 4029007790.5458426, 4034972472.1814327, 4040946910.541227, 4046952144.516634, 4052872735.710753, 4058818020.4620156, 4064625929.636993, 4070269376.76885, 4075786957.774963, 4081021595.7695174, 4085981363.500111],
  [3943898469.303438, 3946587671.9740596, 3949673680.3199854, 3953212949.3906007, 3957207455.232234, 3961607883.8311877, 3966424883.690986, 3971642019.1175156, 3977077740.051842, 3982746977.7622323, 3989121745.7991824, 3994523818.095758, 4000193113.8303294, 4005920567.816063, 4011633578.0772886, 4017276497.616883, 4023368035.5841002, 4028877844.6998553, 4034245082.8566275, 4039340963.5093427, 4044166976.89286],
  [3899180779.357912, 3901782343.8498244, 3904760323.179269, 3908189076.4469414, 3912067125.8748283, 3916352989.18753, 3921039825.1532445, 3926106995.848389, 3931370341.737825, 3936854416.0992365, 3942429169.359125, 3948064035.4854913, 3953694137.396933, 3959353249.4168024, 3964944886.2870812, 3970578491.8780684, 3976043830.312373, 3981387932.041661, 3986575367.609618, 3991498936.2845316, 3996151839.377356],
]
band_vctrl_v = 0.9
band_f_hz = [4314399517.692622, 4264409085.783316, 4212770356.5952415, 4166927822.9745774, 4114609789.1091266, 4072612296.4689546, 4028614974.4557304, 3988717558.8488092, 3936671687.327626, 3900732672.301469, 3862813471.6622715, 3828288378.6541758, 3788925409.6979523, 3756602029.1607738, 3722209019.5206084, 3690990400.6150823]
drift_hz_per_c = -229000.0
divider_delay_s = 6.254857227809759e-10
reset_overlap_s = 3.834023621469513e-10
lock_win_delay_s = 5e-10
vlo_v = 0.5944090683
vmid_v = 0.89161360245
vhi_v = 1.1888181366
itail_vgb_v = [1.5409146298999998, 1.4450753343, 1.3492360387, 1.2533967431000002, 1.1575574475000001, 1.0617181519000003, 0.9658788563000004, 0.8700395607000004]
vgb_low_v = 1.0218869702
vgb_high_v = 1.3334594454
vgb_settle_s = 5.410999999999999e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [5.734084739023874e-15, 4.45798510251305e-15, 3.598941865101955e-15, 2.773646951564899e-15, 2.7137289287720885e-15, 2.4149192080035965e-15, 1.4111816820881125e-15, 7.545591382468831e-16, 2.5914751846570566e-16, -1.5263178502575247e-15, -2.95953341368562e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [7.766517040020716e-19, 6.367682062953327e-19, 5.222317955911473e-19, 4.284309833834221e-19, 3.51596989536338e-19, 2.886490002277352e-19, 2.370679887906837e-19, 1.9479379772532663e-19, 1.6014116995722408e-19, 1.3173122165304382e-19, 1.0843550173504938e-19, 8.933031409448633e-20, 7.365941009342299e-20, 6.080350968965546e-20, 5.025539512895722e-20, 4.159955322801652e-20, 3.4495531602688634e-20, 2.8664327902983146e-20, 2.387725658540587e-20, 1.9946839904863662e-20, 1.6719352884339655e-20, 1.4068719857788318e-20, 1.189151531697761e-20, 1.010286689814421e-20, 8.633095161125899e-21, 7.424955806722187e-21, 6.431376850317976e-21, 5.613609165130761e-21, 4.939735324881865e-21, 4.383505953382681e-21, 3.9234776953871026e-21, 3.542381578040532e-21, 3.2265564271856535e-21, 2.965251662554003e-21, 2.749777961733865e-21, 2.5727345088729465e-21, 2.427535631426349e-21, 2.308206238100862e-21, 2.20925024956295e-21, 2.1254393647504888e-21, 2.0514847108881495e-21, 1.9816471078336946e-21, 1.909421137442813e-21, 1.8274883801229546e-21, 1.728108234084625e-21, 1.6040199024982929e-21, 1.4500005849357288e-21, 1.2653858699735116e-21, 1.057132525206079e-21, 8.410114046892212e-22, 6.37877761578962e-22, 4.657722578708382e-22, 3.334666561913214e-22, 2.3983472526933776e-22, 1.776911374201423e-22, 1.3816718235116642e-22, 1.1337400606365674e-22, 9.72742468457103e-23, 8.561410391949887e-23, 7.566207579498168e-23, 6.596723001227344e-23]
filter_noise_v2_hz = [2.486783104723195e-16, 2.486783091476784e-16, 2.48678307003022e-16, 2.486783036283403e-16, 2.486782982982373e-16, 2.486782898142264e-16, 2.4867827641011997e-16, 2.4867825515278466e-16, 2.486782214375186e-16, 2.486781680103379e-16, 2.486780833279544e-16, 2.4867794912927037e-16, 2.4867773642994977e-16, 2.486773993408212e-16, 2.4867686507015883e-16, 2.486760183122584e-16, 2.486746763326189e-16, 2.4867254945211785e-16, 2.4866917866934647e-16, 2.4866383648685774e-16, 2.4865537020375585e-16, 2.486419532088848e-16, 2.486206916997662e-16, 2.485870018796959e-16, 2.485336258325006e-16, 2.484490774666241e-16, 2.483151950767769e-16, 2.481033010760981e-16, 2.4776821148647733e-16, 2.472389804402996e-16, 2.4640482126380466e-16, 2.4509423657335653e-16, 2.430454188394116e-16, 2.398675083846013e-16, 2.349976346084445e-16, 2.276718259602684e-16, 2.169527525669143e-16, 2.018881143524697e-16, 1.8187284653821506e-16, 1.571762269049569e-16, 1.2934041470699687e-16, 1.0099326223163606e-16, 7.495661066907607e-17, 5.3213753108340005e-17, 3.645441630268826e-17, 2.4316688946230326e-17, 1.5917186839302065e-17, 1.0286036141970773e-17, 6.590654041825046e-18, 4.1994953147066565e-18, 2.66631923140011e-18, 1.6890169070063113e-18, 1.0683755362295368e-18, 6.751698640156267e-19, 4.2643065221052638e-19, 2.692299287090881e-19, 1.6994049916535762e-19, 1.072522544990776e-19, 6.76823702902377e-20, 4.270897838825276e-20, 2.694925165654901e-20]
reference_noise_s2_hz = [6.076685512915997e-31, 5.007610944562241e-31, 4.126688645966541e-31, 3.400803612093505e-31, 2.802669308756206e-31, 2.309801786938334e-31, 1.903674370035388e-31, 1.5690211341156194e-31, 1.293262985031764e-31, 1.0660347559718895e-31, 8.78795542829427e-32, 7.245076234595201e-32, 5.973718928625142e-32, 4.926098629905007e-32, 4.0628403302595903e-32, 3.351498755540957e-32, 2.7653387407471904e-32, 2.2823302653458747e-32, 1.8843203641285118e-32, 1.5563507848733127e-32, 1.2860957375659831e-32, 1.0633985996620111e-32, 8.798901604888845e-33, 7.286740527061851e-33, 6.0406754682324566e-33, 5.0138796358662126e-33, 4.1677667602576027e-33, 3.470540851787508e-33, 2.896001177022028e-33, 2.422557534308335e-33, 2.0324188140024254e-33, 1.710924338287194e-33, 1.4459928467749534e-33, 1.2276684084005762e-33, 1.047746190447604e-33, 8.994640049515625e-34, 7.772480283268436e-34, 6.7650311560654175e-34, 5.9343980189251494e-34, 5.2493145013455185e-34, 4.683961256773788e-34, 4.216986974789219e-34, 3.830694291128667e-34, 3.5103598649308435e-34, 3.243664423316809e-34, 3.0202165494041923e-34, 2.831166055838562e-34, 2.66892248196348e-34, 7.510032416544692e-35, 6.241994204871255e-35, 5.088091544771329e-35, 4.0321632082402397e-35, 3.080891672772334e-35, 2.2572519268824316e-35, 1.5845287845871735e-35, 1.0701882559976005e-35, 7.008079706362478e-36, 4.489324356219931e-36, 2.8366498326762085e-36, 1.7800541517981528e-36, 1.1151606986873906e-36]
