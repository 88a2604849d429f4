# Parameters of the antclk model at tt, measured by the model bench
# (benches/model.py) in `signoff run signoff/antclk.toml (clean-clone .ci/run of 500a91f)`
# and copied here by `python3 -m antclk.model copy`.
# The [track] table is the plan's (-72, -36, 0, +32 and +60 MHz at codes 0, 4, 8, 12
# and 15, tau 5 us) until `make params` is run with the TRACK leaf in the oscillator.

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
oscillator_input_f = 4.611135309755649e-13
band = 6
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [5, 6, 7]
tuning_f_hz = [
  [3992508062.9164133, 3997685408.1029625, 4003438984.70897, 4009588761.5685406, 4016266496.680901, 4023125316.3320756, 4029945211.8911653, 4036834702.570229, 4043425958.711535, 4049844907.951491, 4055967300.1911654, 4061810363.2867746, 4067464291.899057, 4072975969.6118627, 4078215422.725708, 4083529937.844286, 4088646132.91798, 4093998681.67658, 4099382885.33297, 4104701132.344916, 4110114233.1660557],
  [3952461065.4819226, 3957506889.153981, 3963106705.8904924, 3969073958.5942736, 3975582611.923937, 3982756379.0946546, 3988937939.113297, 3995326535.1666884, 4001687625.5865417, 4007889011.4315963, 4013872939.9700375, 4019830679.6825557, 4025319611.3008137, 4030650685.04429, 4035723944.2279944, 4040858337.1448956, 4045836620.0897665, 4050997850.158317, 4056220199.754618, 4061387501.98168, 4066636417.395667],
  [3914202234.8380566, 3919105380.324787, 3924582060.2749424, 3930404500.260445, 3936729790.810879, 3943234401.267558, 3949680827.363144, 3956172989.62199, 3962436023.9358835, 3968475605.1108046, 3974276350.285661, 3979785763.6254716, 3985123056.8170185, 3990293913.8106456, 3995219804.3179593, 4000202074.791142, 4005014212.3874307, 4010012750.3560205, 4015089285.9898415, 4020078587.6296353, 4025161323.63483],
]
band_vctrl_v = 0.9
band_f_hz = [4287931191.372453, 4239070885.200847, 4189844469.465296, 4145352411.5669594, 4095963183.6563215, 4055405246.947655, 4013863314.5115547, 3974969577.2558923, 3925359520.665951, 3890957355.8768997, 3855167940.3744726, 3821328389.4506445, 3785000591.172915, 3753144331.6805916, 3720384354.571956, 3689445719.0676465]
drift_hz_per_c = -229000.0
divider_delay_s = 6.336720421170777e-10
reset_overlap_s = 3.8951064649990356e-10
lock_win_delay_s = 4.4234034152035157e-10
vlo_v = 0.69460965029
vmid_v = 0.89530782424
vhi_v = 1.0960059982
itail_vgb_v = [1.64535945605, 1.4974610363285714, 1.3495626166071428, 1.2016641968857142, 1.0537657771642857, 0.9058673574428571, 0.7579689377214285, 0.6100705179999999]
vgb_v_per_c = 0.003773659862244896
vgb_low_v = 1.0218869702
vgb_high_v = 1.4051321821
vgb_settle_s = 4.7452499999999994e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.0278628180220872e-14, 9.440984272018266e-15, 9.791089492207438e-15, 9.692609716319662e-15, 9.184841955524966e-15, 8.648703574330482e-15, 7.772771719123209e-15, 6.877906653556623e-15, 6.023185498070382e-15, 3.651984359104795e-15, 1.5105289491210519e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [6.830311467825467e-19, 5.588030671919452e-19, 4.573333561798549e-19, 3.744321320176832e-19, 3.066849542758068e-19, 2.5130850751786355e-19, 2.060333006093422e-19, 1.690082937756196e-19, 1.3872332961311309e-19, 1.139460246398238e-19, 9.367040976396176e-20, 7.707511944077075e-20, 6.348934402805606e-20, 5.236509560293406e-20, 4.3254609816959856e-20, 3.5791927402878815e-20, 2.967787785908161e-20, 2.46678334603153e-20, 2.0561719634101483e-20, 1.719586361287243e-20, 1.4436341141961328e-20, 1.2173544207355078e-20, 1.0317744128666266e-20, 8.795466194287758e-21, 7.546525953563068e-21, 6.521605311055302e-21, 5.680269856865108e-21, 4.9893491695155214e-21, 4.421620194806752e-21, 3.954749628694485e-21, 3.570458929071508e-21, 3.2538648233828237e-21, 2.9929196675988985e-21, 2.7778686938631794e-21, 2.600703756369228e-21, 2.4546822237336116e-21, 2.3339822945718035e-21, 2.2334872262627785e-21, 2.1486472254450804e-21, 2.0753934323380736e-21, 2.0100952087227495e-21, 1.9494628246883118e-21, 1.890086771664866e-21, 1.8272314424110677e-21, 1.7531238742634395e-21, 1.6563442961500277e-21, 1.5245839625838582e-21, 1.3511381451950613e-21, 1.1416265330919873e-21, 9.152668223791076e-22, 6.98065945089823e-22, 5.120580736950769e-22, 3.6812232762022295e-22, 2.65855479468397e-22, 1.9793103794019135e-22, 1.5479777839032563e-22, 1.276623827559132e-22, 1.0975085309953558e-22, 9.6477791758059e-23, 8.504682704835943e-23, 7.39266480037988e-23]
filter_noise_v2_hz = [2.486783104723195e-16, 2.486783091476784e-16, 2.48678307003022e-16, 2.486783036283403e-16, 2.486782982982373e-16, 2.486782898142264e-16, 2.4867827641011997e-16, 2.4867825515278466e-16, 2.486782214375186e-16, 2.486781680103379e-16, 2.486780833279544e-16, 2.4867794912927037e-16, 2.4867773642994977e-16, 2.486773993408212e-16, 2.4867686507015883e-16, 2.486760183122584e-16, 2.486746763326189e-16, 2.4867254945211785e-16, 2.4866917866934647e-16, 2.4866383648685774e-16, 2.4865537020375585e-16, 2.486419532088848e-16, 2.486206916997662e-16, 2.485870018796959e-16, 2.485336258325006e-16, 2.484490774666241e-16, 2.483151950767769e-16, 2.481033010760981e-16, 2.4776821148647733e-16, 2.472389804402996e-16, 2.4640482126380466e-16, 2.4509423657335653e-16, 2.430454188394116e-16, 2.398675083846013e-16, 2.349976346084445e-16, 2.276718259602684e-16, 2.169527525669143e-16, 2.018881143524697e-16, 1.8187284653821506e-16, 1.571762269049569e-16, 1.2934041470699687e-16, 1.0099326223163606e-16, 7.495661066907607e-17, 5.3213753108340005e-17, 3.645441630268826e-17, 2.4316688946230326e-17, 1.5917186839302065e-17, 1.0286036141970773e-17, 6.590654041825046e-18, 4.1994953147066565e-18, 2.66631923140011e-18, 1.6890169070063113e-18, 1.0683755362295368e-18, 6.751698640156267e-19, 4.2643065221052638e-19, 2.692299287090881e-19, 1.6994049916535762e-19, 1.072522544990776e-19, 6.76823702902377e-20, 4.270897838825276e-20, 2.694925165654901e-20]
reference_noise_s2_hz = [1.075521044478325e-31, 8.862431790297487e-32, 7.303089920239338e-32, 6.01844161818592e-32, 4.960093509036423e-32, 4.0881784035970594e-32, 3.3698529992997274e-32, 2.778060304710038e-32, 2.2905101357757904e-32, 1.8888392542712005e-32, 1.557919492557173e-32, 1.2852877868075752e-32, 1.0606766366769844e-32, 8.756272946998405e-33, 7.231711090125287e-33, 5.975670090373421e-33, 4.9408524284997346e-33, 4.088292158828164e-33, 3.385887183941494e-33, 2.8071901047825618e-33, 2.3304120943607505e-33, 1.9376022595836324e-33, 1.6139715728766225e-33, 1.3473359052291694e-33, 1.1276571749350035e-33, 9.466653291621265e-34, 7.975469135146096e-34, 6.746885040888906e-34, 5.734653319977572e-34, 4.900671415346301e-34, 4.213547214219696e-34, 3.647417054620741e-34, 3.1809719044221084e-34, 2.796655030441292e-34, 2.4800009339922017e-34, 2.219090643970145e-34, 2.0041028355001128e-34, 1.8269438434938755e-34, 1.6809425937553673e-34, 1.56059889913693e-34, 1.461375543278945e-34, 1.3795261751232077e-34, 1.3119523171291346e-34, 1.2560837991652155e-34, 1.2097777187990419e-34, 1.1712316826592796e-34, 1.1389077761755074e-34, 1.111464837313904e-34, 1.9999163020813175e-35, 1.7879000424250985e-35, 1.5911203581083106e-35, 1.4002489497208544e-35, 1.208243351859634e-35, 1.0123908915590712e-35, 8.161996421801876e-36, 6.291308762432837e-36, 4.6293022716610574e-36, 3.263644154969577e-36, 2.2206968453587498e-36, 1.4711647809310025e-36, 9.567150303944983e-37]

[track]
codes = [0, 4, 8, 12, 15]
offset_hz = [-72000000.0, -36000000.0, 0.0, 32000000.0, 60000000.0]
tau_s = 5e-06
