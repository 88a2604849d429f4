# Parameters of the antclk model at tt, measured by the model bench
# (benches/model.py), with the [track] table from the oscillator bench (benches/osc.sp)
# and the drift and the VGB tables at -40 and 125 C from the osc_temp bench (benches/osc_temp.py), in
# `signoff sim -D model_run=params signoff/antclk.toml model --corner tt,ss,ff; signoff sim signoff/antclk.toml osc --corner tt,ss,ff; signoff sim signoff/antclk.toml osc_temp --corner tt,ss,ff`,
# and copied here by `python3 -m antclk.model copy`.

corner = "tt"
temperature_c = 27.0
vdd = 1.8
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.00018547169861042083, 0.00018589135392858724, 0.00018589348286201447, 0.000186087231623724, 0.00018635403165016476, 0.00018610126941893149, 0.00018543198695265915, 0.00018420396270506378, 0.00018228393055896088, 0.00017989217923872674, 0.0001761870184936534]
pump_down_a = [0.00019406303924004602, 0.00019830748355023872, 0.00020080616474550916, 0.0002019983088324505, 0.00020248647545711323, 0.00020251485218684978, 0.000201754222667061, 0.00020021508151054143, 0.0001978778556376229, 0.00019173283689735143, 0.00018317490252763596]
hold_vctrl_v = 0.89142483793
r_ohm = 16007.853724814047
c1_f = 2.99198367262038e-11
c2_f = 9.86500767261883e-13
oscillator_input_f = 4.3562257027042954e-13
band = 6
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [5, 6, 7]
tuning_f_hz = [
  [3986697343.3208323, 3991813236.671262, 3997464179.7309947, 4003581201.0938144, 4010140262.0046773, 4016922581.0679464, 4023701013.233035, 4030522249.230491, 4037199906.8607063, 4043667834.9505014, 4049920805.601408, 4055875930.6571903, 4061609279.2511525, 4067229013.9302735, 4072539800.818551, 4077877738.340287, 4083116445.0376906, 4088435194.413825, 4093763685.4651117, 4099044247.6323433, 4104332156.469393],
  [3946352748.7536883, 3951305724.8891335, 3956814745.5422354, 3962795803.4996443, 3969211827.8140583, 3975827589.9669704, 3982483477.180492, 3989782081.0649137, 3995640046.6902294, 4001622706.941143, 4007528334.8280773, 4013270547.956877, 4018842702.313056, 4024551957.6004963, 4029641739.1570454, 4034739988.8274555, 4039759845.141091, 4044901042.959799, 4050049875.6469226, 4055224896.0395017, 4060379669.1397433],
  [3907814475.3701525, 3912622110.2645607, 3918001622.4363346, 3923838912.417317, 3930108191.5586376, 3936616308.2433777, 3943123819.705117, 3949634578.908112, 3955984846.601886, 3962118862.968377, 3967959398.2175045, 3973468303.9999013, 3978729548.9379106, 3983812971.527316, 3988647905.0913863, 3993494707.175002, 3998328196.9725246, 4003284848.8909593, 4008294099.997047, 4013327307.09147, 4018354137.8858023],
]
band_vctrl_v = 0.9
band_f_hz = [4279728321.3414106, 4231996870.053305, 4183313661.7733703, 4139026445.0836005, 4089775457.694626, 4049266516.428293, 4007856184.831379, 3968920441.342126, 3919282697.508459, 3884934000.2882147, 3849210314.227396, 3815344042.4163904, 3779042382.592237, 3747172221.251639, 3714448344.1220016, 3683491549.41605]
divider_delay_s = 6.491237340726376e-10
reset_overlap_s = 3.8951064649990356e-10
lock_win_delay_s = 4.4234034152035157e-10
vlo_v = 0.69460965029
vmid_v = 0.89530782424
vhi_v = 1.0960059982
vgb_low_v = 1.0218869702
vgb_high_v = 1.3528304553
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.0278628180220872e-14, 9.440984272018266e-15, 9.791089492207438e-15, 9.692609716319662e-15, 9.184841955524966e-15, 8.648703574330482e-15, 7.772771719123209e-15, 6.877906653556623e-15, 6.023185498070382e-15, 3.651984359104795e-15, 1.5105289491210519e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [8.637635992618948e-19, 7.067063306211438e-19, 5.78419214692413e-19, 4.73605971066556e-19, 3.879504765816066e-19, 3.179343528881344e-19, 2.6068870219010983e-19, 2.1387355933584952e-19, 1.7557984737716751e-19, 1.4424961068930279e-19, 1.186110978015368e-19, 9.762591321926843e-20, 8.044598132061465e-20, 6.637849005277216e-20, 5.485732628684253e-20, 4.541979398017195e-20, 3.768763261842416e-20, 3.135153730591394e-20, 2.6158530965890253e-20, 2.1901660268235358e-20, 1.8411585363774803e-20, 1.5549713360947643e-20, 1.3202590525073829e-20, 1.1277320960247409e-20, 9.697822518072625e-21, 8.40176575996455e-21, 7.338070505997676e-21, 6.464858520903364e-21, 5.7477810771928215e-21, 5.158656899157338e-21, 4.674367014256366e-21, 4.275953931153145e-21, 3.947863760470664e-21, 3.6772692111984664e-21, 3.453441036738944e-21, 3.2671760705702426e-21, 3.1102913357579852e-21, 2.9751619233643245e-21, 2.8542781092304746e-21, 2.7398607291585168e-21, 2.6236969333638716e-21, 2.4974946888755678e-21, 2.3540356900350015e-21, 2.188923472326009e-21, 2.0017892127693014e-21, 1.795568744591598e-21, 1.5742729995378032e-21, 1.342002495832107e-21, 1.1049873821992298e-21, 8.742742581138375e-22, 6.64682840029711e-22, 4.893851214246493e-22, 3.546198158626505e-22, 2.5865964484943933e-22, 1.9450382111650908e-22, 1.533788948294077e-22, 1.2720643256981332e-22, 1.097523912212067e-22, 9.677868123638359e-23, 8.564549683870162e-23, 7.48406719177359e-23]
filter_noise_v2_hz = [2.486783104723195e-16, 2.486783091476784e-16, 2.48678307003022e-16, 2.486783036283403e-16, 2.486782982982373e-16, 2.486782898142264e-16, 2.4867827641011997e-16, 2.4867825515278466e-16, 2.486782214375186e-16, 2.486781680103379e-16, 2.486780833279544e-16, 2.4867794912927037e-16, 2.4867773642994977e-16, 2.486773993408212e-16, 2.4867686507015883e-16, 2.486760183122584e-16, 2.486746763326189e-16, 2.4867254945211785e-16, 2.4866917866934647e-16, 2.4866383648685774e-16, 2.4865537020375585e-16, 2.486419532088848e-16, 2.486206916997662e-16, 2.485870018796959e-16, 2.485336258325006e-16, 2.484490774666241e-16, 2.483151950767769e-16, 2.481033010760981e-16, 2.4776821148647733e-16, 2.472389804402996e-16, 2.4640482126380466e-16, 2.4509423657335653e-16, 2.430454188394116e-16, 2.398675083846013e-16, 2.349976346084445e-16, 2.276718259602684e-16, 2.169527525669143e-16, 2.018881143524697e-16, 1.8187284653821506e-16, 1.571762269049569e-16, 1.2934041470699687e-16, 1.0099326223163606e-16, 7.495661066907607e-17, 5.3213753108340005e-17, 3.645441630268826e-17, 2.4316688946230326e-17, 1.5917186839302065e-17, 1.0286036141970773e-17, 6.590654041825046e-18, 4.1994953147066565e-18, 2.66631923140011e-18, 1.6890169070063113e-18, 1.0683755362295368e-18, 6.751698640156267e-19, 4.2643065221052638e-19, 2.692299287090881e-19, 1.6994049916535762e-19, 1.072522544990776e-19, 6.76823702902377e-20, 4.270897838825276e-20, 2.694925165654901e-20]
reference_noise_s2_hz = [1.075521044478325e-31, 8.862431790297487e-32, 7.303089920239338e-32, 6.01844161818592e-32, 4.960093509036423e-32, 4.0881784035970594e-32, 3.3698529992997274e-32, 2.778060304710038e-32, 2.2905101357757904e-32, 1.8888392542712005e-32, 1.557919492557173e-32, 1.2852877868075752e-32, 1.0606766366769844e-32, 8.756272946998405e-33, 7.231711090125287e-33, 5.975670090373421e-33, 4.9408524284997346e-33, 4.088292158828164e-33, 3.385887183941494e-33, 2.8071901047825618e-33, 2.3304120943607505e-33, 1.9376022595836324e-33, 1.6139715728766225e-33, 1.3473359052291694e-33, 1.1276571749350035e-33, 9.466653291621265e-34, 7.975469135146096e-34, 6.746885040888906e-34, 5.734653319977572e-34, 4.900671415346301e-34, 4.213547214219696e-34, 3.647417054620741e-34, 3.1809719044221084e-34, 2.796655030441292e-34, 2.4800009339922017e-34, 2.219090643970145e-34, 2.0041028355001128e-34, 1.8269438434938755e-34, 1.6809425937553673e-34, 1.56059889913693e-34, 1.461375543278945e-34, 1.3795261751232077e-34, 1.3119523171291346e-34, 1.2560837991652155e-34, 1.2097777187990419e-34, 1.1712316826592796e-34, 1.1389077761755074e-34, 1.111464837313904e-34, 1.9999163020813175e-35, 1.7879000424250985e-35, 1.5911203581083106e-35, 1.4002489497208544e-35, 1.208243351859634e-35, 1.0123908915590712e-35, 8.161996421801876e-36, 6.291308762432837e-36, 4.6293022716610574e-36, 3.263644154969577e-36, 2.2206968453587498e-36, 1.4711647809310025e-36, 9.567150303944983e-37]
drift_hz_per_c = -428424.24242424243
vgb_v_per_c = 0.003559090784641076

[track]
codes = [0, 1, 8, 16, 24, 30, 31]
offset_hz = [-119320000.0, -114360000.0, -65660000.0, 0.0, 65180000.00000001, 113930000.0, 120270000.0]
tau_s = 7.72251e-06

[[vgb_tables]]
band = 6
temperature_c = -40.0
codes = [3, 4, 5]
vgb_v = [1.4536, 1.0292, 0.974]
settle_codes = [3, 4, 5]
settle_s = [1.6200000000000002e-07, 1.3719999999999998e-07, 1.94e-08]

[[vgb_tables]]
band = 6
temperature_c = 27.0
codes = [4, 5]
vgb_v = [1.5545786913388382, 1.2982791500539714]
settle_codes = [4, 5]
settle_s = [9.266605530213915e-08, 1.4944379155782915e-07]

[[vgb_tables]]
band = 6
temperature_c = 125.0
codes = [7, 8, 9]
vgb_v = [1.5366, 1.1909, 1.1249]
settle_codes = [7, 8, 9]
settle_s = [1.211e-07, 1.741e-07, 4.53e-08]
