# Parameters of the antclk model at tt, measured by the model bench
# (benches/model.py) and, for the [track] table, the oscillator bench (benches/osc.sp)
# in `signoff sim signoff/antclk.toml model --corner tt,ss,ff; signoff sim signoff/antclk.toml osc --corner tt,ss,ff (both at commit 1311be5)`,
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
oscillator_input_f = 3.652408142666205e-13
band = 6
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [5, 6, 7]
tuning_f_hz = [
  [3988084947.737474, 3993202529.4509516, 3998942959.257462, 4005061532.657965, 4011698686.70349, 4018516778.0442014, 4025310694.0572844, 4032161790.9593706, 4038787956.3779616, 4045198112.29187, 4051369260.5530334, 4057224237.7841754, 4062924236.332974, 4068440396.4089837, 4073649667.1943336, 4078981135.937371, 4084124143.9720387, 4089479277.1294765, 4094873437.6653137, 4100217173.259602, 4105634286.6050115],
  [3948029556.891984, 3953011259.830034, 3958588566.991072, 3964544356.3834124, 3971007125.879877, 3977639442.258517, 3984736998.397754, 3990832437.901914, 3997047951.9316425, 4003181593.0838447, 4009153713.652089, 4014906983.863972, 4020706357.1196604, 4026054544.571451, 4031118693.3411303, 4036246167.8119583, 4041236565.703444, 4046373257.849181, 4051642735.065296, 4056815849.9576344, 4062043173.876416],
  [3909723058.462112, 3914578931.404496, 3920011287.778433, 3925801761.9527926, 3932091630.8371606, 3938539261.8148484, 3944972785.6575813, 3951451908.951151, 3957697774.0516105, 3963738696.281489, 3969577229.991587, 3975092019.236642, 3980411029.789042, 3985555814.377935, 3990480553.082723, 3995452584.1074677, 4000294514.013408, 4005303057.096092, 4010373234.6971703, 4015368738.4026394, 4020446760.4061728],
]
band_vctrl_v = 0.9
band_f_hz = [4283660382.647861, 4234710574.583347, 4185442715.690364, 4140895745.7630887, 4091542809.2917285, 4050922388.898863, 4009358620.272303, 3970393375.0107293, 3920854556.1926575, 3886466696.910264, 3850635742.5742273, 3816740147.366212, 3780512096.136208, 3748598866.832305, 3715832642.798957, 3684896794.9201865]
drift_hz_per_c = -229000.0
divider_delay_s = 6.440073924418139e-10
reset_overlap_s = 3.8951064649990356e-10
lock_win_delay_s = 4.4234034152035157e-10
vlo_v = 0.69460965029
vmid_v = 0.89530782424
vhi_v = 1.0960059982
itail_vgb_v = [1.5958863648721413, 1.4902282178914272, 1.384570070910713, 1.2789119239299989, 1.1732537769492846, 1.0675956299685705, 0.9619374829878563, 0.8562793360071421]
vgb_v_per_c = 0.003625929642857142
vgb_low_v = 1.0218869702
vgb_high_v = 1.4051321821
vgb_settle_s = 4.0287499999999996e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.0278628180220872e-14, 9.440984272018266e-15, 9.791089492207438e-15, 9.692609716319662e-15, 9.184841955524966e-15, 8.648703574330482e-15, 7.772771719123209e-15, 6.877906653556623e-15, 6.023185498070382e-15, 3.651984359104795e-15, 1.5105289491210519e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [7.959970078211987e-19, 6.512404997541075e-19, 5.330033072446452e-19, 4.364030826403107e-19, 3.574610986763934e-19, 2.9293407059202267e-19, 2.401774624462232e-19, 1.9703434779993599e-19, 1.617450184536896e-19, 1.3287344489164437e-19, 1.0924742793028232e-19, 8.990987776281593e-20, 7.407913944248793e-20, 6.111667537174217e-20, 5.0500732770570374e-20, 4.18048815769887e-20, 3.468051682195455e-20, 2.884258918880253e-20, 2.4057964833250023e-20, 2.0135927420116907e-20, 1.6920425827083948e-20, 1.4283744886193407e-20, 1.2121336290057105e-20, 1.0347595522966404e-20, 8.892410333065376e-21, 7.698338645825636e-21, 6.718300532979869e-21, 5.913691470157793e-21, 5.25284360118629e-21, 4.709778130473281e-21, 4.263201787336641e-21, 3.895697005680033e-21, 3.593039584808751e-21, 3.343574471930383e-21, 3.1376215999719454e-21, 2.966941082461865e-21, 2.8242873287853334e-21, 2.703029665253966e-21, 2.5967944788798992e-21, 2.4991292290351203e-21, 2.4032830393906728e-21, 2.3023048916117805e-21, 2.1896739024241558e-21, 2.060377354437032e-21, 1.9116919208339662e-21, 1.7426877334928036e-21, 1.5528993939114473e-21, 1.342719187485814e-21, 1.1170452039630929e-21, 8.88797290450242e-22, 6.767037193885871e-22, 4.97529494972941e-22, 3.594493852294121e-22, 2.6124777151333577e-22, 1.9577347087044745e-22, 1.5395375440751076e-22, 1.2745090639510592e-22, 1.0984250578195036e-22, 9.677262639475541e-23, 8.55478421895422e-23, 7.464589552327146e-23]
filter_noise_v2_hz = [2.486783104723195e-16, 2.486783091476784e-16, 2.48678307003022e-16, 2.486783036283403e-16, 2.486782982982373e-16, 2.486782898142264e-16, 2.4867827641011997e-16, 2.4867825515278466e-16, 2.486782214375186e-16, 2.486781680103379e-16, 2.486780833279544e-16, 2.4867794912927037e-16, 2.4867773642994977e-16, 2.486773993408212e-16, 2.4867686507015883e-16, 2.486760183122584e-16, 2.486746763326189e-16, 2.4867254945211785e-16, 2.4866917866934647e-16, 2.4866383648685774e-16, 2.4865537020375585e-16, 2.486419532088848e-16, 2.486206916997662e-16, 2.485870018796959e-16, 2.485336258325006e-16, 2.484490774666241e-16, 2.483151950767769e-16, 2.481033010760981e-16, 2.4776821148647733e-16, 2.472389804402996e-16, 2.4640482126380466e-16, 2.4509423657335653e-16, 2.430454188394116e-16, 2.398675083846013e-16, 2.349976346084445e-16, 2.276718259602684e-16, 2.169527525669143e-16, 2.018881143524697e-16, 1.8187284653821506e-16, 1.571762269049569e-16, 1.2934041470699687e-16, 1.0099326223163606e-16, 7.495661066907607e-17, 5.3213753108340005e-17, 3.645441630268826e-17, 2.4316688946230326e-17, 1.5917186839302065e-17, 1.0286036141970773e-17, 6.590654041825046e-18, 4.1994953147066565e-18, 2.66631923140011e-18, 1.6890169070063113e-18, 1.0683755362295368e-18, 6.751698640156267e-19, 4.2643065221052638e-19, 2.692299287090881e-19, 1.6994049916535762e-19, 1.072522544990776e-19, 6.76823702902377e-20, 4.270897838825276e-20, 2.694925165654901e-20]
reference_noise_s2_hz = [1.075521044478325e-31, 8.862431790297487e-32, 7.303089920239338e-32, 6.01844161818592e-32, 4.960093509036423e-32, 4.0881784035970594e-32, 3.3698529992997274e-32, 2.778060304710038e-32, 2.2905101357757904e-32, 1.8888392542712005e-32, 1.557919492557173e-32, 1.2852877868075752e-32, 1.0606766366769844e-32, 8.756272946998405e-33, 7.231711090125287e-33, 5.975670090373421e-33, 4.9408524284997346e-33, 4.088292158828164e-33, 3.385887183941494e-33, 2.8071901047825618e-33, 2.3304120943607505e-33, 1.9376022595836324e-33, 1.6139715728766225e-33, 1.3473359052291694e-33, 1.1276571749350035e-33, 9.466653291621265e-34, 7.975469135146096e-34, 6.746885040888906e-34, 5.734653319977572e-34, 4.900671415346301e-34, 4.213547214219696e-34, 3.647417054620741e-34, 3.1809719044221084e-34, 2.796655030441292e-34, 2.4800009339922017e-34, 2.219090643970145e-34, 2.0041028355001128e-34, 1.8269438434938755e-34, 1.6809425937553673e-34, 1.56059889913693e-34, 1.461375543278945e-34, 1.3795261751232077e-34, 1.3119523171291346e-34, 1.2560837991652155e-34, 1.2097777187990419e-34, 1.1712316826592796e-34, 1.1389077761755074e-34, 1.111464837313904e-34, 1.9999163020813175e-35, 1.7879000424250985e-35, 1.5911203581083106e-35, 1.4002489497208544e-35, 1.208243351859634e-35, 1.0123908915590712e-35, 8.161996421801876e-36, 6.291308762432837e-36, 4.6293022716610574e-36, 3.263644154969577e-36, 2.2206968453587498e-36, 1.4711647809310025e-36, 9.567150303944983e-37]

[track]
codes = [0, 4, 8, 12, 15]
offset_hz = [-63240000.0, -36140000.0, 0.0, 36380000.0, 62090000.0]
tau_s = 7.39421e-06
