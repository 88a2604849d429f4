# Parameters of the antclk model at tt, measured by the model bench
# (benches/model.py), with the [track] table from the oscillator bench (benches/osc.sp)
# and the drift from the osc_temp bench (benches/osc_temp.py), in
# `signoff sim signoff/antclk.toml model, osc and osc_temp --corner tt, ss and ff, one run a corner, at commit b7ce31a`,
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
oscillator_input_f = 5.587422200374164e-13
band = 6
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [5, 6, 7]
tuning_f_hz = [
  [3987408932.621557, 3992469115.1908913, 3998083859.841, 4004111301.0852036, 4010579087.3998494, 4017249022.964393, 4023926865.7008185, 4030673453.7716746, 4037263401.220451, 4043701592.902126, 4049932383.8358483, 4055907308.671263, 4061714402.0988894, 4067364783.485947, 4072714371.8467774, 4078106879.651077, 4083294543.222241, 4088581998.043123, 4093880364.926432, 4099096248.16919, 4104341575.8339424],
  [3947164137.1221538, 3952096523.401116, 3957570214.0749283, 3963473326.551756, 3969817661.4578724, 3976329730.457097, 3983387679.3491135, 3989399731.593608, 3995613531.035369, 4001810926.340244, 4007869872.0122776, 4013736947.578236, 4019552865.503014, 4024981247.871416, 4030177080.650379, 4035369180.2340336, 4040409136.7759356, 4045551001.739944, 4050685558.4769483, 4055772918.832348, 4060861382.9909034],
  [3908686150.409215, 3913513234.9943914, 3918853438.073272, 3924619710.3338013, 3930817950.8012853, 3937215528.2053537, 3943606487.7969713, 3950052013.924416, 3956319980.5422363, 3962414453.054458, 3968293221.698655, 3973870337.485098, 3979252504.235329, 3984496304.1761103, 3989473262.5436983, 3994458921.6509013, 3999351485.6844597, 4004332049.31882, 4009331011.8789296, 4014286841.535206, 4019248330.01806],
]
band_vctrl_v = 0.9
band_f_hz = [4282193062.346995, 4233365699.122021, 4184187618.4784117, 4139773318.976389, 4090507124.509066, 4049976772.4307747, 4008498333.8345823, 3969579180.8898864, 3920046517.9714074, 3885683843.073581, 3849894100.5426817, 3816039637.064314, 3779745896.7854757, 3747875747.8879457, 3715125267.533647, 3684155580.3043723]
divider_delay_s = 6.488713392028967e-10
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
pump_noise_a2_hz = [8.563591398023733e-19, 7.006453975697774e-19, 5.73456063878406e-19, 4.695400333200257e-19, 3.846180078341004e-19, 3.152016367494121e-19, 2.5844651450831053e-19, 2.1203265897265392e-19, 1.7406730179073777e-19, 1.4300580087565056e-19, 1.1758727623382542e-19, 9.678221204392745e-20, 7.97497874283352e-20, 6.580311893439912e-20, 5.438093955381248e-20, 4.502451545971759e-20, 3.735882643248826e-20, 3.1077218103461854e-20, 2.5928881948360202e-20, 2.1708639263534624e-20, 1.8248602718170595e-20, 1.541136851957136e-20, 1.3084456529122117e-20, 1.1175768063067995e-20, 9.609873788097968e-21, 8.324978768278914e-21, 7.270440393278265e-21, 6.4047386121814106e-21, 5.693818118363214e-21, 5.109738807882095e-21, 4.629581738149633e-21, 4.2345582595176804e-21, 3.909260443452157e-21, 3.640989978619082e-21, 3.419133595442181e-21, 3.2345954064008863e-21, 3.0792977371164736e-21, 2.9457279649072328e-21, 2.826504232552061e-21, 2.7139941005874248e-21, 2.6001399050135014e-21, 2.476778475624403e-21, 2.336731574419494e-21, 2.1754873395413745e-21, 1.9923889255599445e-21, 1.7899778571666924e-21, 1.5718731629224485e-21, 1.3418776898553415e-21, 1.1061041071372758e-21, 8.757364641206899e-22, 6.659410141400816e-22, 4.902549050202266e-22, 3.5513994100999864e-22, 2.5893923008164416e-22, 1.9464164044981628e-22, 1.5344235319200907e-22, 1.272348037576545e-22, 1.0976460945706815e-22, 9.67811269637487e-23, 8.56388402038691e-23, 7.482436950330776e-23]
filter_noise_v2_hz = [2.486783104723195e-16, 2.486783091476784e-16, 2.48678307003022e-16, 2.486783036283403e-16, 2.486782982982373e-16, 2.486782898142264e-16, 2.4867827641011997e-16, 2.4867825515278466e-16, 2.486782214375186e-16, 2.486781680103379e-16, 2.486780833279544e-16, 2.4867794912927037e-16, 2.4867773642994977e-16, 2.486773993408212e-16, 2.4867686507015883e-16, 2.486760183122584e-16, 2.486746763326189e-16, 2.4867254945211785e-16, 2.4866917866934647e-16, 2.4866383648685774e-16, 2.4865537020375585e-16, 2.486419532088848e-16, 2.486206916997662e-16, 2.485870018796959e-16, 2.485336258325006e-16, 2.484490774666241e-16, 2.483151950767769e-16, 2.481033010760981e-16, 2.4776821148647733e-16, 2.472389804402996e-16, 2.4640482126380466e-16, 2.4509423657335653e-16, 2.430454188394116e-16, 2.398675083846013e-16, 2.349976346084445e-16, 2.276718259602684e-16, 2.169527525669143e-16, 2.018881143524697e-16, 1.8187284653821506e-16, 1.571762269049569e-16, 1.2934041470699687e-16, 1.0099326223163606e-16, 7.495661066907607e-17, 5.3213753108340005e-17, 3.645441630268826e-17, 2.4316688946230326e-17, 1.5917186839302065e-17, 1.0286036141970773e-17, 6.590654041825046e-18, 4.1994953147066565e-18, 2.66631923140011e-18, 1.6890169070063113e-18, 1.0683755362295368e-18, 6.751698640156267e-19, 4.2643065221052638e-19, 2.692299287090881e-19, 1.6994049916535762e-19, 1.072522544990776e-19, 6.76823702902377e-20, 4.270897838825276e-20, 2.694925165654901e-20]
reference_noise_s2_hz = [1.075521044478325e-31, 8.862431790297487e-32, 7.303089920239338e-32, 6.01844161818592e-32, 4.960093509036423e-32, 4.0881784035970594e-32, 3.3698529992997274e-32, 2.778060304710038e-32, 2.2905101357757904e-32, 1.8888392542712005e-32, 1.557919492557173e-32, 1.2852877868075752e-32, 1.0606766366769844e-32, 8.756272946998405e-33, 7.231711090125287e-33, 5.975670090373421e-33, 4.9408524284997346e-33, 4.088292158828164e-33, 3.385887183941494e-33, 2.8071901047825618e-33, 2.3304120943607505e-33, 1.9376022595836324e-33, 1.6139715728766225e-33, 1.3473359052291694e-33, 1.1276571749350035e-33, 9.466653291621265e-34, 7.975469135146096e-34, 6.746885040888906e-34, 5.734653319977572e-34, 4.900671415346301e-34, 4.213547214219696e-34, 3.647417054620741e-34, 3.1809719044221084e-34, 2.796655030441292e-34, 2.4800009339922017e-34, 2.219090643970145e-34, 2.0041028355001128e-34, 1.8269438434938755e-34, 1.6809425937553673e-34, 1.56059889913693e-34, 1.461375543278945e-34, 1.3795261751232077e-34, 1.3119523171291346e-34, 1.2560837991652155e-34, 1.2097777187990419e-34, 1.1712316826592796e-34, 1.1389077761755074e-34, 1.111464837313904e-34, 1.9999163020813175e-35, 1.7879000424250985e-35, 1.5911203581083106e-35, 1.4002489497208544e-35, 1.208243351859634e-35, 1.0123908915590712e-35, 8.161996421801876e-36, 6.291308762432837e-36, 4.6293022716610574e-36, 3.263644154969577e-36, 2.2206968453587498e-36, 1.4711647809310025e-36, 9.567150303944983e-37]
drift_hz_per_c = -427030.30303030304
vgb_v_per_c = 0.004502991303061224

[track]
codes = [0, 1, 8, 16, 24, 30, 31]
offset_hz = [-119320000.0, -114360000.0, -65660000.0, 0.0, 65180000.00000001, 113930000.0, 120270000.0]
tau_s = 7.72251e-06

[[vgb_tables]]
band = 6
temperature_c = 27.0
codes = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
vgb_v = [1.789632036274546, 1.7066739413485232, 1.6237158464225003, 1.5407577514964776, 1.457799656570455, 1.3748415616444323, 1.2918834667184096, 1.2089253717923867, 1.125967276866364, 1.0430091819403413, 0.9600510870143185, 0.8770929920882957, 0.794134897162273, 0.7111768022362503, 0.6282187073102274, 0.5452606123842048]
settle_codes = [0]
settle_s = [9.39625e-08]
